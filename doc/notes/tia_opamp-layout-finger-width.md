# Mirror fingers drawn 0.5 um narrow

After the rhigh fix, `signoff extract signoff/tia_opamp.toml tia_opamp` still failed on sizes alone: M3, M4, M3c and M4c were W=15 L=0.5 in the schematic and W=14 L=0.5 in the layout. Their 15 um over 2 fingers had gone through Tcl's integer division, which gives 7, and every other device had a width that divides evenly. The script now takes the finger width as a floating-point quotient, in one place (`fingers`), and the wiring matched.
