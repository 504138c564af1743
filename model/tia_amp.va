// anklet-tia behavioural model: amplifier, feedback network, dark-current DAC, power-down and input noise

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the fit at tt, from `signoff sim signoff/tia.toml model --corner tt`
// on the extracted tia_opamp.

module tia_amp(vdd, vss, iin, out, sel_a, sel_b, sel_c, pd, d5, d4, d3, d2, d1, d0);
    inout vdd, vss, iin, out;
    input sel_a, sel_b, sel_c, pd, d5, d4, d3, d2, d1, d0;
    electrical vdd, vss, iin, out, sel_a, sel_b, sel_c, pd, d5, d4, d3, d2, d1, d0;

    // first-stage output (the output voltage before p2 and z), lead-lag state, input noise
    electrical x, lag, lead, noise_in;

    // feedback branches behind their gates; range C's string as ten sections
    electrical mid_a, mid_b, mid_c;
    electrical c1, c2, c3, c4, c5, c6, c7, c8, c9;

    // VCM as the amplifier sees it, which falls in power-down and returns on wake
    electrical ref;

    // amplifier, range A (Cc_B and Cc_X) and range B (Cc_B alone)
    parameter real a0_a = 577.667 from (1:inf);
    parameter real gbw_a = 2.43784e+08 from (0:inf);
    parameter real p2_a = 8.0773e+07 from (0:inf);
    parameter real z_a = 3.59771e+07 from (-inf:inf) exclude 0;
    parameter real a0_b = 577.689 from (1:inf);
    parameter real gbw_b = 4.57489e+08 from (0:inf);
    parameter real p2_b = 7.26196e+07 from (0:inf);
    parameter real z_b = 4.56186e+07 from (-inf:inf) exclude 0;

    // slew: tail current into the Miller capacitance of each range
    parameter real itail = 0.000266891 from (0:inf);
    parameter real cc_a = 9.75e-13 from (0:inf);
    parameter real cc_b = 5.54036e-13 from (0:inf);

    // output reach, input capacitance, common mode, output resistance, supply current
    parameter real vout_low = 0.0540492;
    parameter real vout_high = 1.19998;
    parameter real cin = 6.68133e-13 from [0:inf);
    parameter real vcm = 0.311328;
    parameter real rout = 10 from (0:inf);
    parameter real idd = 0.00176309 from [0:inf);

    // feedback network: Rf, Cf and the gate's on-resistance of each range
    parameter real rf_a = 9927.44 from (0:inf);
    parameter real cf_a = 3.03381e-13 from [0:inf);
    parameter real ron_a = 73.5641 from (0:inf);
    parameter real rf_b = 99279.4 from (0:inf);
    parameter real cf_b = 1.23166e-13 from [0:inf);
    parameter real ron_b = 735.638 from (0:inf);
    parameter real goff = 1e-12 from (0:inf);

    // range C: the enabled unit gate, Cf_C on its far side, then the nine
    // always-on gates and the string of 100 units (rf_c holds both), whose
    // capacitance to substrate cstr is spread along it
    parameter real rf_c = 999400 from (0:inf);
    parameter real cf_c = 1.9e-13 from [0:inf);
    parameter real ron_c = 735.638 from (0:inf);
    parameter real cstr = 7.2e-13 from [0:inf);

    // dark-current DAC from vdd into iin, its shot noise scaled by dac_noise
    parameter real lsb = 9.8e-9 from [0:inf);
    parameter real dac_noise = 1 from [0:inf);
    parameter real vdac_sat = 0.1 from (0:inf);

    // power-down: the switches on iin and out, the current left, VCM's return
    parameter real r_pd = 300 from (0:inf);
    parameter real idd_pd = 0.45e-6 from [0:inf);
    parameter real tau_wake = 1e-6 from (0:inf);

    // input-referred voltage noise: white density and 1/f coefficient (V^2 at 1 Hz)
    parameter real en_white = 1.28986e-08 from [0:inf);
    parameter real en_flicker = 1.74358e-10 from [0:inf);

    // sharpness of the clamps and of the gate enables
    parameter real vsoft = 10e-3 from (0:inf);
    parameter real vsel_width = 40e-3 from (0:inf);

    real vsupply, on_a, on_b, on_c, down, run, code, idac, cc, gm1, r1, tau_p, tau_z, drive, xv, lagv, vq;
    real r_section, c_section;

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

        // input capacitance of the pair and the gates
        I(iin, vss) <+ cin * ddt(V(iin, vss));

        // feedback network of each range behind its gate
        I(iin, mid_a) <+ V(iin, mid_a) * (goff + on_a / ron_a);
        I(mid_a, out) <+ V(mid_a, out) / rf_a + cf_a * ddt(V(mid_a, out));
        I(mid_a, out) <+ white_noise(4 * `P_K * $temperature / rf_a, "rf_a");
        I(iin, mid_b) <+ V(iin, mid_b) * (goff + on_b / ron_b);
        I(mid_b, out) <+ V(mid_b, out) / rf_b + cf_b * ddt(V(mid_b, out));
        I(mid_b, out) <+ white_noise(4 * `P_K * $temperature / rf_b, "rf_b");

        // range C: Cf_C behind one unit gate, then the string as ten RC sections
        r_section = rf_c / 10;
        c_section = cstr / 10;
        I(iin, mid_c) <+ V(iin, mid_c) * (goff + on_c / ron_c);
        I(mid_c, out) <+ cf_c * ddt(V(mid_c, out));
        I(mid_c, c1) <+ V(mid_c, c1) / r_section;
        I(c1, c2) <+ V(c1, c2) / r_section;
        I(c2, c3) <+ V(c2, c3) / r_section;
        I(c3, c4) <+ V(c3, c4) / r_section;
        I(c4, c5) <+ V(c4, c5) / r_section;
        I(c5, c6) <+ V(c5, c6) / r_section;
        I(c6, c7) <+ V(c6, c7) / r_section;
        I(c7, c8) <+ V(c7, c8) / r_section;
        I(c8, c9) <+ V(c8, c9) / r_section;
        I(c9, out) <+ V(c9, out) / r_section;
        I(mid_c, vss) <+ 0.5 * c_section * ddt(V(mid_c, vss));
        I(c1, vss) <+ c_section * ddt(V(c1, vss));
        I(c2, vss) <+ c_section * ddt(V(c2, vss));
        I(c3, vss) <+ c_section * ddt(V(c3, vss));
        I(c4, vss) <+ c_section * ddt(V(c4, vss));
        I(c5, vss) <+ c_section * ddt(V(c5, vss));
        I(c6, vss) <+ c_section * ddt(V(c6, vss));
        I(c7, vss) <+ c_section * ddt(V(c7, vss));
        I(c8, vss) <+ c_section * ddt(V(c8, vss));
        I(c9, vss) <+ c_section * ddt(V(c9, vss));
        I(out, vss) <+ 0.5 * c_section * ddt(V(out, vss));
        I(mid_c, c1) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c1, c2) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c2, c3) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c3, c4) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c4, c5) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c5, c6) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c6, c7) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c7, c8) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c8, c9) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
        I(c9, out) <+ white_noise(4 * `P_K * $temperature / r_section, "rf_c");
    end
endmodule
