# Range C's feedback network

Rf_C is a hundred separate rhigh units in series (RC[99:0]), the same unit as Rf_A and Rf_B, so the string's 0.7 pF to the substrate stays spread along it in simulation. One unit gate on sel_c sits on the summing-node side, Cf_C goes from that gate's far side to OUT, and nine unit gates that are always on lead to the string. DC then sees 100 U + 10 Ron against range B's 10 U + Ron, while Cf_C sees the resistance of one gate only. There is no plate under the string.

Cf_C is 11 um square. To first order the string acts as a negative capacitance of about a sixth of its own across Rf_C, so Cf_C sits in a narrow window: smaller gives more peaking when hot, larger loses bandwidth when cold. On schematic transistors with the drawn core's schematic (`signoff sim signoff/tia.toml ac|settle|stb --corner CORNER --schematic --samples 0`):

| Corner | bw_c (MHz) | Peaking (dB) | ts_c (ns) | pm_c (deg) |
|---|---|---|---|---|
| tt | 1.78 | 1.42 | 1045 | 103.0 |
| slow_cold | 1.11 | 0.84 | 1528 | 107.2 |
| fast_hot | 2.97 | 2.19 | 665 | 96.9 |

The loop's crossover in range C lies at 41 to 54 MHz, set by Cf_C against the input capacitance, far above the closed loop's corner. The closed loop's peaking comes from the string's distributed capacitance, not from the amplifier's margin, so pm_c is large while range C still rings a little.

The DC resistances (`fbnet_ron`, out driven 0.1 V to 0.3 V above VCM) are 986, 1425 and 652 kOhm at tt, slow_cold and fast_hot, and Rf_C / Rf_B is 9.90, 9.85 and 9.93. In the whole IP, the dc bench gives Z_C / Z_B = 10.049 at tt from 0 to 0.4 uA. The two differ by about 1.5%, which we have not traced; the row judges the whole IP's figure.
