# Extracting p2, z and p3 for the open-loop bench

`.pz` runs with the kit's OSDI devices but returns dozens of real poles, many of them near the DC servo and inside the ADC load's logic cells, with no clear way to pick p2 and p3 out of them. A least-squares fit (Levy, with Sanathanan-Koerner weighting) of one zero and two real poles to the AC response above 20 MHz left errors of 2 to 3 dB and 10 degrees, and returned complex poles.

The reason is that Rz C1 is close to 1/p2 in this amplifier, so the two non-dominant poles form a complex pair (Q between 1.0 and 1.5) near 200 to 300 MHz. benches/opamp_ol.sp therefore computes them from op-point values in the nulling-resistor model, as the roots of 1 + s b1 + s^2 b2 with b1 = (C1 C2 + Cc (C1 + C2))/(gm6 Cc) and b2 = Rz C1 C2/gm6, and prints f0 for both p2 and p3 when the pair is complex. The deck compares the excess phase of this model at the loop crossover with the AC phase. The model gives 2 to 11 degrees more lead than the AC response, most at slow_cold in range A, so the printed figures are indicative only and the loop margins come from the closed-loop runs.
