# Gate current on the filtered gate line

RF sits between the reference diode and the units' gates, so it carries whatever current the 64 gates on vgd draw. With RF at 2 MOhm the gate line sat 7.7 mV below the diode at slow_cold, 3.5 mV below at tt and 5.3 mV above at fast_hot, and a unit carried 1.086, 1.025 and 0.977 of a reference unit's current. Zero-volt sources in a scratch copy of the netlist measured 2.45 nA through RF into the unit gates at slow_cold.

Two currents add there. The first is real. A lone unit passes gate tunnelling current out of its gate of 9.4 pA at ss and -40 C, 34 pA at tt and 126 pA at ff and 85 C, the same for a drain at 0 V or 0.6 V, so it does not depend on the code. The second comes from the simulator. The sign-off's rshunt=1e10 option puts 10 GOhm from every node to ground, the devices' internal gate nodes included, which draws about 47 pA into each unit's gate at 0.47 V. At slow_cold that outweighs the tunnelling (63 x (47 - 9) pA is 2.4 nA, as measured), and at fast_hot the tunnelling wins, which explains the change of sign.

We halved RF to 1 MOhm and raised CF from 2 pF to 6 pF, which puts the pole near 11 kHz (it was near 8 kHz). Both currents are code-independent, so they move the step with the corner but not the linearity. The drop in silicon, without rshunt, is at most about 63 x 126 pA x 0.65 MOhm, 5 mV at fast_hot, which lowers the current there, the direction that the step limit prefers.
