# Cc_X switch size and its resistance window

A switch of 10 um long devices was not usable. The product of Ron and channel capacitance grows as L squared, and a 10 um NMOS below Rz_X/3 (about 0.5 kOhm for the first Rz_X) would have hung tens of pF on M6's gate. We used l=1u, where the NMOS threshold is 0.32 V at slow_cold against 0.50 V at minimum length.

The first switch (NMOS and PMOS both 24u/1u) reached 1.17 kOhm, 0.46 of Rz_X, in benches/ccx_switch.sp at slow_cold over a window of 0.30 to 0.65 V. The top of that window is 0.16 V above anything the node takes there (M6's gate stays between 0.45 and 0.49 V from out = VCM to 0.85 V). We set the window to 0.35 to 0.60 V, which keeps 0.1 V of margin on both sides, and widened the NMOS to 36u, because the NMOS gives more conductance per gate area than the PMOS at this node. With the final Rz_X the bench gives 566 Ohm and a ratio of 0.12 at slow_cold.

## Sized to its budget

That switch was four to five times larger than its budget asked for, and its gate and channel charge on g6 kicked OUT by 0.16 to 0.57 V at the range changes. With the present compensation Rz_X is 10.8 kOhm at slow_cold, so Rz_X/3 is 3.6 kOhm. The switch is now an 8u/1u NMOS and a 4u/1u PMOS. `signoff sim signoff/tia.toml ccx_switch --schematic --corner tt,slow_cold,fast_hot` gives at most 1.14, 2.94 and 0.89 kOhm over the window (ratios 0.15, 0.27 and 0.18). g6 now sits between 0.49 and 0.53 V at slow_cold from rest to full scale, so the window of 0.35 to 0.60 V still has 0.07 V to spare at the top. A 6u NMOS with a 6u PMOS reached 3.18 kOhm, just over the budget. We didn't add a dummy, because the smaller switch alone cut the glitch by four times (tia_opamp-ccx-kick.md).
