# Pad capacitance on IIN

IIN reaches the photodiode through the kit's analog pad cell, sg13g2_IOPadAnalog in the SG13G2 IO cell library. Its Liberty views give no capacitance for the pad pin, and the kit's bondpad model is an empty placeholder, so we took the figure from the cell's SPICE netlist: the primary NMOS and PMOS clamps, the two protection diodes and the secondary protection. An AC run of that netlist in scratch, with the pad biased at VCM, iovdd at 3.3 V and padres held at VCM, gave 0.260 pF at tt, 0.260 pF at slow_cold and 0.258 pF at fast_hot. The pad metal itself is not in it.

benches/stb.sp adds 0.26 pF beside the photodiode's 1.5 pF for two extra range A cases, at zero and full-scale input, and prints the worse margin as pm_a_pad_deg. The sign-off post reads only the four usual cases, so the deck measures these two itself, and a check of its figure against scripts/loop_post.tcl on the same loop files agreed within 0.02 degrees. `signoff sim signoff/tia.toml stb --corner tt,slow_cold,fast_hot` gives 79.4, 90.3 and 64.7 degrees, and `signoff sim signoff/crossings.toml stb` gives 63.9 degrees at fast_hot_low as its worst. The pad costs about 2.7 degrees at fast_hot against the 67.4 degrees without it.
