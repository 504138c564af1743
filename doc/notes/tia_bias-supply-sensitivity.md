# tia_bias: Iu followed the supply without cascodes

The first multiplier had MN2's drain on vbp and MN1's drain on its own gate. MN2's drain then moved one for one with VDD, and its DIBL moved vref by 16% from 1.0 V to 1.4 V at tt (0.44 V to 0.51 V). MN3 and MN4 now cascode the pair. MN3 is a diode on top of MN1 and biases MN4, so d2 sits at ng and both devices see the same drain voltage. Iu now moves by 1.4% (tt), 1.9% (slow_cold) and 3.9% (fast_hot) from 1.08 V to 1.32 V. What is left on vref (2.5% at tt, 4.8% at fast_hot) comes from MP3, whose drain sits at vref while MP1's sits at VDD - Vsg. A cascode on MP3 would remove it if the fast_hot spread turns out to matter.

## Cascode on MP3

The spread did matter. vref moving with the supply is what OUT has to follow at the end of a slow supply ramp, and the startup sweep found up to 26 us at ff_wcs (see the note on the start-up ramps). Part of it was MP3. At the hot corners MN2 also ran in the linear region, which left its cascode MN4 little output resistance to multiply (see the note on the pair's headroom).

MP3C now cascodes MP3. Its gate vcp comes from two stacked diodes, MPB1 at MP1's current density and MPB2 at MP3C's, fed with Iu/4 by MNB, so MP3's drain sits at VDD minus one Vsg like MP1's. MPB2 and MP3C have their bulk on their source, which keeps MNB out of the linear region at 1.08 V and -40 C. What is left comes from MP2, whose drain nc sits at d1 + Vgs3 and so does not follow VDD. A cascode there does not fit at 1.08 V and ss (MP2 has 240 mV above Vdsat at ss_bcs), so MP1 to MP3 are 2 um long to shrink the error instead.

vref's change from 1.08 V to 1.32 V (vref_supply_pct of bias_start, `signoff sim signoff/tia.toml bias_start --corner tt,slow_cold,fast_hot` and `signoff sim signoff/crossings.toml bias_start --corner slow_hot,fast_cold,fast_hot_low,ss_bcs,ff_wcs`), in percent:

| Corner | Before | Cascode, MP1 to MP3 at 10u/1u | Now, 40u/2u |
|---|---|---|---|
| tt | 2.54 | 1.91 | 1.37 |
| slow_cold | 3.24 | 2.48 | 1.72 |
| fast_hot | 4.87 | 1.64 | 1.20 |
| slow_hot | 2.79 | 1.93 | 1.40 |
| fast_cold | 2.72 | 1.99 | 1.42 |
| fast_hot_low | 4.87 | 1.64 | 1.20 |
| ss_bcs | 3.26 | 2.67 | 1.89 |
| ff_wcs | 6.15 | 1.45 | 1.05 |
