# Range B peaking with a wider input pair

The pair grew from 120u/0.75u to 200u/0.6u for M5's headroom at slow_hot (see tia_opamp-stack-headroom.md). With 160u and 240u pairs at l=0.75u, range B's loop gain in a scratch copy of stb showed a lightly damped pole pair near 0.7 MHz at full scale, |T| rising by up to 20 dB before it and the phase falling by 180 degrees across it. With M5 on vbp directly and the M7 filter at 20 kOhm, one case (M4 on the M4c replica stack, M5 on the M7 filter node) even showed the phase rising with falling magnitude, which means right-half-plane poles in the opened loop.

We found the path by feeding parts of tia_opamp from an ideal copy of vbp. The peaking went away only when the M7 filter was fed from the copy. Out couples through M7's Cgd into vb7, on into vbp through the filter, and back into the tail and the VCM follower. M5's own Cgd adds a second path from the tail.

M5 now has its own filter (two rhigh units, 20 kOhm, into its 2.1 pF gate and 1.35 pF of cap_cmim to VDD), and the M7 filter resistors are 60 kOhm in place of 20 kOhm. `signoff sim signoff/tia.toml stb --corner tt,slow_cold,fast_hot` and the same on `signoff/crossings.toml` write loop-gain files in which range B's |T| never rises by more than 1 dB over a fifth of a decade between 100 kHz and 10 MHz, at any corner. The first cut's files rise by 4.3 dB at tt and peak near 1.1 MHz at fast_cold. The slower gate filters don't show in startup, which gives 7.0, 1.9 and 8.6 us at tt, slow_cold and fast_hot (`signoff sim signoff/tia.toml startup --corner tt,slow_cold,fast_hot`).
