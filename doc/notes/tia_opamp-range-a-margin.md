# Range A bandwidth margin at slow_cold

The first cut met bw_a at slow_cold with 20.7 MHz, only 3.5% over the row, while its margin there was 88.5 degrees. Rf_A Cf_A at that corner (14.5 kOhm and 0.55 pF) alone puts the feedback zero at 20 MHz, so we aimed for at least 23.5 MHz on the schematic and at least 60 degrees in both ranges at every corner of both configurations.

## Tries on the first-cut core

In a scratch copy of the stb and ac benches, every step that raised bw_a at slow_cold cost about as much margin at fast_hot, because the loop there is limited by the non-dominant poles rather than by the feedback zero:

| Change from the first cut | bw_a at slow_cold (MHz) | pm_a at fast_hot (deg) |
|---|---|---|
| none | 20.7 | 62.9 |
| Cf_A 0.42 pF | 23.4 | 57.3 |
| Cc_X 18u square (0.49 pF) | 22.1 | 60.2 |
| both | 25.3 | 54.7 |
| Cc_X 26u square (1.0 pF) | 19.3 | 66.2 |

So the first thing was p2. M6 at l=0.3u has 0.12 pF of Cgg in place of 0.28 pF, M6 and M7 run at 1.4 times the current (1.33 mA at tt), and the Cc_X switch at its resistance budget (tia_opamp-ccx-switch.md) takes most of its gate and junction capacitance off g6. The op-point model in opamp_ol puts C1 in range A at 0.44 pF against 0.72 pF before. This spends 0.47 mW of the power that the limit leaves, and gives GBW of 278, 204 and 387 MHz in range A at tt, slow_cold and fast_hot.

With that core the loop had room to spare, and we took it back in bandwidth:

| Element | First cut | Now |
|---|---|---|
| Cf_A (network transfer capacitance at tt) | 0.50 pF | 0.31 pF |
| Cc_X, Rz_X | 0.73 pF, 3.2 kOhm | 0.55 pF, 7.5 kOhm |
| Cc_B, Rz_B | 0.50 pF, 4.4 kOhm | 0.44 pF, 5.6 kOhm |
| Cf_B | 0.145 pF | 0.126 pF |

A larger Rz_X kept the margin while Cf_A came down. On an intermediate core (scratch runs), Rz_X from 7u to 14u long with Cf_A from 16.8u to 15.8u square held pm_a at fast_hot near 63 degrees and raised bw_a at slow_cold from 23.9 to 26.2 MHz, while a smaller Cc_X alone traded one for the other. The zero now sits at 27 MHz in range A at slow_cold, below the crossover.

## Results

From `signoff sim signoff/tia.toml ac stb settle --corner tt,slow_cold,fast_hot`, `signoff sim signoff/tia.toml power --corner tt` and `signoff sim signoff/crossings.toml stb`:

| Row | First cut (tt / slow_cold / fast_hot) | Now |
|---|---|---|
| bw_a (MHz) | 33.3 / 20.7 / 54.8 | 45.3 / 28.6 / 73.1 |
| bw_b (MHz) | 14.0 / 8.42 / 24.2 | 15.5 / 9.39 / 26.3 |
| pm_a (deg) | 77.9 / 88.5 / 62.9 | 82.7 / 93.1 / 67.4 |
| pm_b (deg) | 80.5 / 89.6 / 67.6 | 82.4 / 91.8 / 70.4 |
| settle_a (ns) | 33.4 / 51.1 / 31.0 | 27.2 / 42.1 / 25.0 |
| power at tt (mW) | 1.60 | 2.07 |
| worst crossing, pm_a and pm_b (deg) | 61.3 and 65.3, fast_hot_low | 66.5 and 68.2, fast_hot_low |

bw_a at slow_cold is now set by GBW rather than by the feedback zero, which sits at 32 MHz there. Range B reaches 9.39 MHz at slow_cold, over its stretch row. settle_a at the crossings is at most 32.6 ns (ff_wcs), and noise_b stays at 0.51, 0.40 and 0.67 pA/rtHz.
