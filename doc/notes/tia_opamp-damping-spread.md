# Loop damping over the corners

The bias current of the IP goes as n UT ln K / Rs, so it follows T/R. If every gm were UT-scaled (weak inversion), gm1 would follow 1/R exactly, GBW would track 1/(Rf Cf), and the loop margin would hold over the corners while only the bandwidth moved. The runs don't show that. `signoff sim signoff/tia.toml stb --corner tt,slow_cold,fast_hot` and the same on `signoff/crossings.toml` give pm_a from 66.5 degrees (fast_hot_low) to 93.1 degrees (slow_cold) and pm_b from 68.2 to 91.8 degrees. The first cut spread the same way, from 61.3 to 88.5 degrees in range A.

## Why

Three things break the tracking. We read the first from an operating point of the whole IP at each corner (pair gm and the r_ac of Rf_A's unit):

| Corner | Tail current (mA) | gm1/Id of the pair (1/V) | gm1 Rf_A |
|---|---|---|---|
| slow_cold | 0.151 | 21.9 | 23.7 |
| tt | 0.304 | 14.8 | 22.2 |
| fast_hot | 0.553 | 10.7 | 19.2 |
| fast_hot_low | 0.510 | 11.0 | 18.2 |

- The pair runs in moderate inversion. Its gm/Id falls from 22 at slow_cold to 11 at fast_hot, where weak inversion would give about 38 and 25, so gm1 follows the current and not 1/R, and gm1 Rf moves by 1.3 times. Weak inversion at every corner needs a pair about ten times wider, whose input capacitance would cost more margin than the tracking gives back: a 320u/1u pair took pm_a at fast_hot down to 48 degrees with the compensation of that try.
- The photodiode's 1.5 pF doesn't follow the cap_cmim corner, so the high-frequency feedback factor Cf/(Cf + Cin) moves with Cf, by close to 20% between slow_cold and fast_hot.
- gm6 follows the current through M6's own moderate inversion, so p2 doesn't track 1/(R C) either, and at fast_hot the loop crosses closest to it.

Together the crossover in range A sits at 1.75 times the feedback zero 1/(2 pi Rf Cf) at slow_cold (57 MHz against 32.5 MHz) and at 0.87 times at fast_hot (76 MHz against 87 MHz).

## What we did about it

We looked at a constant-gm bias for the tail, with a replica of the pair at its own density as the multiplier device, so that gm1 would follow 1/R at the pair's inversion level. Its current then goes as 1/(mu R^2) in strong inversion, by a square-law estimate about 0.3 times the typical at slow_cold and 3 times at fast_hot. That breaks the tail's headroom at fast_hot and slows the slew at slow_cold, and the loop needs its own start-up, so we kept the T/R bias.

The compensation is sized at both ends instead: the margin at ff and 85 C (fast_hot, fast_hot_low) sets Cc and Rz, and bw_a at slow_cold sets Cf_A, which the overdamped loop there can afford (tia_opamp-range-a-margin.md). The widened pair (200u/0.6u) moved it a little deeper into inversion than the first cut, but gm1 Rf still spreads by the same 1.3 times.
