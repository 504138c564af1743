# Loop damping over the corners with the real feedback network

With the ideal 10 kOhm and 100 kOhm stand-ins the loop margin held between 58 and 80 degrees over the corners. With tia_fbnet in the loop, where Rf is rhigh and Cf is cap_cmim, range A fell to 52.0 degrees and range B to 49.0 degrees at fast_hot, while slow_cold sat near 85 degrees. The photodiode capacitance does not follow the corner, so the integrator margin depends on fc Rf Cf, and Rf Cf moves from 0.59 (fast_hot) to 1.6 (slow_cold) of its typical value. GBW only moves from 0.85 to 1.25, because the pair is in moderate inversion and its gm/Id drops when hot. A PTAT over rhigh bias current (1.79 times at fast_hot) recovered only 3 degrees.

We moved capacitance from Cc_B to Cc_X (0.50 pF and 0.73 pF, range B GBW 424 MHz at tt) and raised Rz_B to 4.4 kOhm (l=9.5u), keeping Rz_X at 3.2 kOhm. With tia_fbnet the check now gives at least 59.8 degrees (A) and 57.5 degrees (B) at fast_hot. The cost is bandwidth at the other corners: range A reaches 34.3 MHz at tt and 21.4 MHz at slow_cold, against budgets of 37 MHz and 23 MHz. Rz larger still (l=12u) flattens the loop gain near unity, pushes the crossover above 100 MHz at slow_cold, and takes range A there to 20 MHz.

The compensation was later re-centred on a core with a higher p2; the values and figures are in tia_opamp-range-a-margin.md, and the cause of the spread in tia_opamp-damping-spread.md.
