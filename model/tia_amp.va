// anklet-tia behavioural model: amplifier, feedback network and input noise

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the fit at tt, from `signoff sim signoff/tia.toml model --corner tt`
// on the extracted tia_opamp.

module tia_amp(vdd, vss, iin, out, sel_a, sel_b);
    inout vdd, vss, iin, out;
    input sel_a, sel_b;
    electrical vdd, vss, iin, out, sel_a, sel_b;

    // first-stage output (the output voltage before p2 and z), lead-lag state, input noise
    electrical x, lag, lead, noise_in;

    // feedback branches behind their gates
    electrical mid_a, mid_b;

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

    // input-referred voltage noise: white density and 1/f coefficient (V^2 at 1 Hz)
    parameter real en_white = 1.28986e-08 from [0:inf);
    parameter real en_flicker = 1.74358e-10 from [0:inf);

    // sharpness of the clamps and of the gate enables
    parameter real vsoft = 10e-3 from (0:inf);
    parameter real vsel_width = 40e-3 from (0:inf);

    real vsupply, on_a, on_b, cc, gm1, r1, tau_p, tau_z, drive, xv, lagv, vq;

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

    analog function real clamp;
        input v, low, high, s;
        real v, low, high, s;
        begin
            clamp = low + softplus(v - low, s) - softplus(v - high, s);
        end
    endfunction

    analog begin
        vsupply = V(vdd, vss);

        // supply current at rest, falling to zero with the supply
        I(vdd, vss) <+ idd * tanh(vsupply / 0.1);

        // gate enables, smooth in the select voltage so that both can be on together
        on_a = 0.5 * (1 + tanh((V(sel_a, vss) - 0.5 * vsupply) / vsel_width));
        on_b = 0.5 * (1 + tanh((V(sel_b, vss) - 0.5 * vsupply) / vsel_width));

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
        drive = vcm + V(noise_in, vss) - V(iin, vss);
        xv = V(x, vss);
        I(vss, x) <+ itail * tanh(gm1 * drive / itail);
        I(x, vss) <+ (xv - vcm) / r1;
        I(x, vss) <+ cc * ddt(xv);

        // the state stops at the output's reach, so it does not wind up
        I(x, vss) <+ 1e-2 * (softplus(xv - vout_high, vsoft) - softplus(vout_low - xv, vsoft));

        // second pole and the zero: (1 + s tau_z) / (1 + s tau_p)
        lagv = V(lag, vss);
        I(lag, vss) <+ 1e-3 * (lagv - xv);
        I(lag, vss) <+ 1e-3 * tau_p * ddt(lagv);
        I(lead, vss) <+ 1e-3 * (V(lead, vss) - lagv);
        I(lead, vss) <+ -1e-3 * tau_z * ddt(lagv);

        // output clamps and source
        vq = clamp(V(lead, vss), vout_low, vout_high, vsoft);
        I(out, vss) <+ (V(out, vss) - vq) / rout;

        // input capacitance of the pair and the gates
        I(iin, vss) <+ cin * ddt(V(iin, vss));

        // feedback network of each range behind its gate
        I(iin, mid_a) <+ V(iin, mid_a) * (goff + on_a / ron_a);
        I(mid_a, out) <+ V(mid_a, out) / rf_a + cf_a * ddt(V(mid_a, out));
        I(mid_a, out) <+ white_noise(4 * `P_K * $temperature / rf_a, "rf_a");
        I(iin, mid_b) <+ V(iin, mid_b) * (goff + on_b / ron_b);
        I(mid_b, out) <+ V(mid_b, out) / rf_b + cf_b * ddt(V(mid_b, out));
        I(mid_b, out) <+ white_noise(4 * `P_K * $temperature / rf_b, "rf_b");
    end
endmodule
