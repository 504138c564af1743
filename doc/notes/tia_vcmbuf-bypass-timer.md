# tia_vcmbuf: the filter bypass opened while the supply was still rising

With the six-ramp startup bench, the crossings slow_hot (ss, 1.08 V, 85 C) and ff_wcs (ff, 1.08 V, 85 C, wcs passives) took 15.3 us and 18.35 us to rest, for ramps of 50 us and 30 us. The timer that holds MS closed (MT, 0.5u/20u on vbp, into the 0.6 pF CT) ran out 4 us to 16 us after the bias came up. On a 30 us ramp the bias starts near 0.5 V of supply, so MS opened at 0.54 V to 0.65 V, while vref was still 20 mV to 45 mV short of its final level. VCM then followed vref through the 800 kOhm, 8 pF filter, whose time constant is near 10 us with wcs passives.

We lengthened MT to 80 um, which cuts its current by four and stretches the timer to 18 us (fast_hot), 35 us (tt) and 72 us (slow_cold) after a 1 us ramp. A ramp of up to 50 us has then ended before the filter takes over. While MS is closed VCM follows vref directly, so the longer timer costs nothing in start-up time, only the filter's noise rejection during the first tens of microseconds.

| Corner | t_ready_us before | t_ready_us now | Ramp that sets it now |
|---|---|---|---|
| tt | 7.15 | 1.17 | 1 us |
| slow_cold | 2.04 | 2.05 | 1 us |
| fast_hot | 5.15 | 0.31 | 1 us |
| slow_hot | 15.31 | 1.65 | 1 us |
| ff_wcs | 18.35 | 1.33 | 100 us |
| fast_hot_low | 7.29 | 1.19 | 50 us |
| ss_bcs | 3.89 | 1.21 | 1 us |
| fast_cold | 1.25 | 0.78 | 1 us |

The new figures are from `signoff sim signoff/tia.toml startup --corner tt,slow_cold,fast_hot` and `signoff sim signoff/crossings.toml startup` at the five crossings. For short ramps the bench window ends before MS opens, so a scratch run of 150 us after a 1 us ramp read OUT across the opening: MS opened at 34.9 us (tt), 72.4 us (slow_cold) and 17.7 us (fast_hot), and OUT moved by at most 0.11 mV.
