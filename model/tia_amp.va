// anklet-tia behavioural model: amplifier, feedback network, dark-current DAC, power-down and input noise

`include "constants.vams"
`include "disciplines.vams"

// sections of the strings of ranges B and C
`define SECTIONS 10

// Defaults are the tt fit of the model bench (scripts/model_bench.tcl) on the
// extracted tia_opamp; power-down and wake are estimates.

module tia_amp(vdd, vss, iin, out, sel_a, sel_b, sel_c, pd, d5, d4, d3, d2, d1, d0);
    inout vdd, vss, iin, out;
    input sel_a, sel_b, sel_c, pd, d5, d4, d3, d2, d1, d0;
    electrical vdd, vss, iin, out, sel_a, sel_b, sel_c, pd, d5, d4, d3, d2, d1, d0;

    // first-stage output (the output voltage before p2 and z), lead-lag state, input noise
    electrical x, lag, lead, noise_in;

    // feedback branches behind their gates, and the inner nodes of the strings
    // of ranges B and C, whose capacitance to substrate is spread along them
    electrical mid_a, mid_b, mid_c;
    electrical [1:`SECTIONS - 1] string_b, string_c;

    // VCM as the amplifier sees it, which falls in power-down and returns on wake
    electrical ref;

    // amplifier, range A (Cc_B and Cc_X) and range B (Cc_B alone)
    parameter real a0_a = 577.59 from (1:inf);
    parameter real gbw_a = 2.43517e+08 from (0:inf);
    parameter real p2_a = 7.95682e+07 from (0:inf);
    parameter real z_a = 3.57944e+07 from (-inf:inf) exclude 0;
    parameter real a0_b = 577.612 from (1:inf);
    parameter real gbw_b = 4.56628e+08 from (0:inf);
    parameter real p2_b = 7.1465e+07 from (0:inf);
    parameter real z_b = 4.53047e+07 from (-inf:inf) exclude 0;

    // slew: tail current into the Miller capacitance of each range
    parameter real itail = 0.000265698 from (0:inf);
    parameter real cc_a = 9.75e-13 from (0:inf);
    parameter real cc_b = 5.57149e-13 from (0:inf);

    // output reach, input capacitance, common mode, output resistance, supply current
    parameter real vout_low = 0.0540616;
    parameter real vout_high = 1.19996;
    parameter real cin = 6.77211e-13 from [0:inf);
    parameter real vcm = 0.311324;
    parameter real rout = 10 from (0:inf);
    parameter real idd = 0.00176307 from [0:inf);

    // feedback network: Rf, Cf and the gate's on-resistance of each range
    parameter real rf_a = 9927.31 from (0:inf);
    parameter real cf_a = 3.17453e-13 from [0:inf);
    parameter real ron_a = 66.5711 from (0:inf);
    parameter real rf_b = 99278.1 from (0:inf);
    parameter real cf_b = 1.39588e-13 from [0:inf);
    parameter real ron_b = 665.71 from (0:inf);
    parameter real cstr_b = 7.09446e-14 from [0:inf);
    parameter real goff = 1e-12 from (0:inf);

    // range C: the enabled unit gate, Cf_C on its far side, then the nine
    // always-on gates and the string of 100 units (rf_c holds both)
    parameter real rf_c = 1.00379e+06 from (0:inf);
    parameter real cf_c = 1.82784e-13 from [0:inf);
    parameter real ron_c = 665.704 from (0:inf);
    parameter real cstr_c = 7.27907e-13 from [0:inf);

    // dark-current DAC from vdd into iin, its shot noise scaled by dac_noise
    parameter real lsb = 9.95822e-09 from [0:inf);
    parameter real dac_noise = 1 from [0:inf);
    parameter real vdac_sat = 0.1 from (0:inf);

    // power-down: the switches on iin and out, the current left, VCM's return
    parameter real r_pd = 300 from (0:inf);
    parameter real idd_pd = 0.45e-6 from [0:inf);
    parameter real tau_wake = 1e-6 from (0:inf);

    // input-referred voltage noise: white density and 1/f coefficient (V^2 at 1 Hz)
    parameter real en_white = 1.28975e-08 from [0:inf);
    parameter real en_flicker = 1.74358e-10 from [0:inf);

    // sharpness of the clamps and of the gate enables
    parameter real vsoft = 10e-3 from (0:inf);
    parameter real vsel_width = 40e-3 from (0:inf);

    real vsupply, on_a, on_b, on_c, down, run, code, idac, cc, gm1, r1, tau_p, tau_z, drive, xv, lagv, vq;
    genvar k;

    analog function real softplus;
        input v, s;
        real v, s;
        begin
            if (v / s > 40)
                softplus = v;
            else if (v / s < -40)
                softplus = s * exp(-40);
            else
                softplus = s * ln(1 + exp(v / s));
        end
    endfunction

    analog function real level;
        input v, vsupply, width;
        real v, vsupply, width;
        begin
            level = 0.5 * (1 + tanh((v - 0.5 * vsupply) / width));
        end
    endfunction

    analog function real clamp;
        input v, low, high, s;
        real v, low, high, s;
        begin
            clamp = low + softplus(v - low, s) - softplus(v - high, s);
        end
    endfunction

    analog begin
        vsupply = V(vdd, vss);

        // enables and DAC bits, smooth in their input voltage so that two
        // ranges can be on together during a change
        on_a = level(V(sel_a, vss), vsupply, vsel_width);
        on_b = level(V(sel_b, vss), vsupply, vsel_width);
        on_c = level(V(sel_c, vss), vsupply, vsel_width);
        down = level(V(pd, vss), vsupply, vsel_width);
        run = 1 - down;
        code = 32 * level(V(d5, vss), vsupply, vsel_width) + 16 * level(V(d4, vss), vsupply, vsel_width)
            + 8 * level(V(d3, vss), vsupply, vsel_width) + 4 * level(V(d2, vss), vsupply, vsel_width)
            + 2 * level(V(d1, vss), vsupply, vsel_width) + level(V(d0, vss), vsupply, vsel_width);

        // supply current, falling to zero with the supply
        I(vdd, vss) <+ (run * idd + down * idd_pd) * tanh(vsupply / 0.1);

        // VCM relaxes to vss in power-down and back on wake
        I(ref, vss) <+ 1e-3 * (V(ref, vss) - run * vcm);
        I(ref, vss) <+ 1e-3 * tau_wake * ddt(V(ref, vss));

        // compensation follows sel_a, as Cc_X does
        cc = cc_b + on_a * (cc_a - cc_b);
        gm1 = `M_TWO_PI * (gbw_b * cc_b + on_a * (gbw_a * cc_a - gbw_b * cc_b));
        r1 = (a0_b + on_a * (a0_a - a0_b)) / gm1;
        tau_p = (1 - on_a) / (`M_TWO_PI * p2_b) + on_a / (`M_TWO_PI * p2_a);
        tau_z = (1 - on_a) / (`M_TWO_PI * z_b) + on_a / (`M_TWO_PI * z_a);

        // input noise on the reference side of the pair
        I(noise_in, vss) <+ V(noise_in, vss);
        I(noise_in, vss) <+ white_noise(en_white * en_white, "white");
        I(noise_in, vss) <+ flicker_noise(en_flicker, 1, "flicker");

        // first stage: transconductance limited to the tail current, into Cc
        drive = V(ref, vss) + V(noise_in, vss) - V(iin, vss);
        xv = V(x, vss);
        I(vss, x) <+ run * itail * tanh(gm1 * drive / itail);
        I(x, vss) <+ (xv - V(ref, vss)) / r1;
        I(x, vss) <+ cc * ddt(xv);

        // the state stops at the output's reach, so it does not wind up
        I(x, vss) <+ 1e-2 * (softplus(xv - vout_high, vsoft) - softplus(vout_low - xv, vsoft));

        // second pole and the zero: (1 + s tau_z) / (1 + s tau_p)
        lagv = V(lag, vss);
        I(lag, vss) <+ 1e-3 * (lagv - xv);
        I(lag, vss) <+ 1e-3 * tau_p * ddt(lagv);
        I(lead, vss) <+ 1e-3 * (V(lead, vss) - lagv);
        I(lead, vss) <+ -1e-3 * tau_z * ddt(lagv);

        // output clamps and source; in power-down the switches hold out and iin at vss
        vq = clamp(V(lead, vss), vout_low, vout_high, vsoft);
        I(out, vss) <+ run * (V(out, vss) - vq) / rout + down * V(out, vss) / r_pd;
        I(iin, vss) <+ down * V(iin, vss) / r_pd;

        // dark-current DAC, off as its sources lose their headroom near vdd
        idac = run * lsb * code * tanh(softplus(V(vdd, iin), vsoft) / vdac_sat);
        I(vdd, iin) <+ idac;
        I(vdd, iin) <+ white_noise(2 * `P_Q * dac_noise * idac, "dac");

        // input capacitance of the pair, the gates and the DAC
        I(iin, vss) <+ cin * ddt(V(iin, vss));

        // range A: one unit behind its gate, lumped
        I(iin, mid_a) <+ V(iin, mid_a) * (goff + on_a / ron_a);
        I(mid_a, out) <+ V(mid_a, out) / rf_a + cf_a * ddt(V(mid_a, out));
        I(mid_a, out) <+ white_noise(4 * `P_K * $temperature / rf_a, "rf_a");

        // range B: Cf_B behind its gate, beside its string of ten units
        I(iin, mid_b) <+ V(iin, mid_b) * (goff + on_b / ron_b);
        I(mid_b, out) <+ cf_b * ddt(V(mid_b, out));
        I(mid_b, string_b[1]) <+ V(mid_b, string_b[1]) * `SECTIONS / rf_b;
        I(mid_b, string_b[1]) <+ white_noise(4 * `P_K * $temperature * `SECTIONS / rf_b, "rf_b");
        for (k = 1; k < `SECTIONS - 1; k = k + 1) begin
            I(string_b[k], string_b[k + 1]) <+ V(string_b[k], string_b[k + 1]) * `SECTIONS / rf_b;
            I(string_b[k], string_b[k + 1]) <+ white_noise(4 * `P_K * $temperature * `SECTIONS / rf_b, "rf_b");
        end
        I(string_b[`SECTIONS - 1], out) <+ V(string_b[`SECTIONS - 1], out) * `SECTIONS / rf_b;
        I(string_b[`SECTIONS - 1], out) <+ white_noise(4 * `P_K * $temperature * `SECTIONS / rf_b, "rf_b");
        I(mid_b, vss) <+ 0.5 * cstr_b / `SECTIONS * ddt(V(mid_b, vss));
        for (k = 1; k < `SECTIONS; k = k + 1) begin
            I(string_b[k], vss) <+ cstr_b / `SECTIONS * ddt(V(string_b[k], vss));
        end
        I(out, vss) <+ 0.5 * cstr_b / `SECTIONS * ddt(V(out, vss));

        // range C: Cf_C behind one unit gate, then the string
        I(iin, mid_c) <+ V(iin, mid_c) * (goff + on_c / ron_c);
        I(mid_c, out) <+ cf_c * ddt(V(mid_c, out));
        I(mid_c, string_c[1]) <+ V(mid_c, string_c[1]) * `SECTIONS / rf_c;
        I(mid_c, string_c[1]) <+ white_noise(4 * `P_K * $temperature * `SECTIONS / rf_c, "rf_c");
        for (k = 1; k < `SECTIONS - 1; k = k + 1) begin
            I(string_c[k], string_c[k + 1]) <+ V(string_c[k], string_c[k + 1]) * `SECTIONS / rf_c;
            I(string_c[k], string_c[k + 1]) <+ white_noise(4 * `P_K * $temperature * `SECTIONS / rf_c, "rf_c");
        end
        I(string_c[`SECTIONS - 1], out) <+ V(string_c[`SECTIONS - 1], out) * `SECTIONS / rf_c;
        I(string_c[`SECTIONS - 1], out) <+ white_noise(4 * `P_K * $temperature * `SECTIONS / rf_c, "rf_c");
        I(mid_c, vss) <+ 0.5 * cstr_c / `SECTIONS * ddt(V(mid_c, vss));
        for (k = 1; k < `SECTIONS; k = k + 1) begin
            I(string_c[k], vss) <+ cstr_c / `SECTIONS * ddt(V(string_c[k], vss));
        end
        I(out, vss) <+ 0.5 * cstr_c / `SECTIONS * ddt(V(out, vss));
    end
endmodule
