# Planted fault: Cf_A drawn 24.5 um long

The planted fault `tests/faults/cf_a_length.patch` draws Cf_A in tia_fbnet 14.5 um by 24.5 um instead of 14.5 um square, one digit wrong. Range A's feedback capacitance grows from 0.303 pF to 0.505 pF at tt, and its bandwidth falls. signoff's fault check applies it to a copy, builds the netlists with `make netlists` and expects the row bw_a to fail.

On a scratch copy with the patch applied, `signoff sim signoff/tia.toml ac --corner slow_cold` gave bw_a = 19.18 MHz, below the 20 MHz of the row, so spec:bw_a fails at slow_cold. At tt the slip leaves 31.2 MHz, which still meets the row.

The model follows the slip, because it is fitted from the blocks. `signoff sim signoff/tia.toml model --corner tt` on the design and on the patched copy:

| Figure at tt | Design | Cf_A slip |
|---|---|---|
| cf_a (pF) | 0.303 | 0.505 |
| rf_a, ron_a (Ohm) | 9927, 73.6 | 9927, 73.6 |
| gbw_a (MHz) | 243.8 | 243.2 |
| p2_a, z_a (MHz) | 80.8, 36.0 | 70.0, 32.4 |
| cin (pF) | 0.668 | 0.668 |
| range A crossover of the fit (MHz) | 61.4 | 107.4 |
| bw_a, model / transistors (MHz) | 47.66 / 45.93 | 32.64 / 31.21 |
| bw_a_err_pct | 3.77 | 4.59 |
| pm_a, model / transistors (deg) | 77.0 / 79.9 | 90.7 / 84.6 |
| settle_a, model / transistors (ns) | 26.8 / 27.2 | 32.6 / 32.3 |

Range B's parameters and figures are the same in both runs (bw_b 16.11 MHz on the model and 15.70 MHz on the transistors). The larger Cf_A raises the loop's high-frequency feedback factor, so the crossover moves up into the region of the transistors' complex pole pair, which the fitted p2 and z follow less well. The margin error grows to 6.2 degrees there, while the bandwidth stays within 5%.
