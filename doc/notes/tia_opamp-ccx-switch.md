# Cc_X switch size and its resistance window

A switch of 10 um long devices was not usable. The product of Ron and channel capacitance grows as L squared, and a 10 um NMOS below Rz_X/3 (about 0.5 kOhm for the first Rz_X) would have hung tens of pF on M6's gate. We used l=1u, where the NMOS threshold is 0.32 V at slow_cold against 0.50 V at minimum length.

The first switch (NMOS and PMOS both 24u/1u) reached 1.17 kOhm, 0.46 of Rz_X, in benches/ccx_switch.sp at slow_cold over a window of 0.30 to 0.65 V. The top of that window is 0.16 V above anything the node takes there (M6's gate stays between 0.45 and 0.49 V from out = VCM to 0.85 V). We set the window to 0.35 to 0.60 V, which keeps 0.1 V of margin on both sides, and widened the NMOS to 36u, because the NMOS gives more conductance per gate area than the PMOS at this node. With the final Rz_X the bench gives 566 Ohm and a ratio of 0.12 at slow_cold.
