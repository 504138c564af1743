# tia_bias: the weak-inversion pair ran out of drain voltage when hot

MN1 was a plain diode, so its Vds was its own Vgs, and MN3 sat on ng and set MN4's gate, so d2 sat close to ng and MN2's Vds was about ng - ns. At ff and 85 C the pair's threshold is low enough that ng falls to 2 to 3 UT, and both devices left saturation. MN2's gm/gds fell to about 3.4 at fast_hot, the effective ratio dropped below 6, and Iu and VCM fell below the UT/R law.

Vds in units of kT/q, from `signoff sim signoff/tia.toml headroom --schematic --corner tt,slow_cold,fast_hot` and `signoff sim signoff/crossings.toml headroom --schematic --corner slow_hot,fast_cold,fast_hot_low,ss_bcs,ff_wcs`:

| Corner | MN1 before | MN2 before | MN1 now | MN2 now | MN5 now |
|---|---|---|---|---|---|
| tt | 6.40 | 4.81 | 10.85 | 10.11 | 11.02 |
| slow_cold | 12.37 | 10.39 | 16.77 | 15.56 | 16.56 |
| fast_hot | 3.10 | 1.82 | 7.48 | 7.08 | 7.87 |
| slow_hot | 5.05 | 3.33 | 9.27 | 8.35 | 9.22 |
| fast_cold | 9.02 | 7.56 | 13.76 | 13.20 | 14.16 |
| fast_hot_low | 3.04 | 1.61 | 7.38 | 6.74 | 7.53 |
| ss_bcs | 13.00 | 10.89 | 17.42 | 16.17 | 17.08 |
| ff_wcs | 2.37 | 1.19 | 6.49 | 5.86 | 6.77 |

## Fix

MN1's gate no longer sits on its drain. MN7, a quarter of MN1, is a diode on ng and draws about a fifth of Iu from MN1's drain d1 through RD (six rhigh units, 60 kOhm). ng then sits RD I7 below d1 (60 kOhm times 2 uA, 0.12 V or 4.6 UT at tt), and because RD I7 follows Iu R it is about the same number of UT at every corner. MN3 now stands on d1 and still sets the gate of the cascodes MN4 and MN6. MN4 is twice MN3, so d2 sits a little above d1 and MN2 gets about the room of MN1 less the drop on Rs. MN1 and MN7 share Iu, so MN2 grew to 1200 um to keep K = 6 against the two together. The vbp copy repeats the branch (MN5, RD5, MN8, with MN6 matched to MN3), so MN5 sits at MN1's drain voltage.

MN7 and MN8 are diodes, so their Vds is their Vgs and they sit below Vdsat at the hot corners (hr_bias_mn7_mv is -47.5 at fast_hot and -66.5 at ff_wcs). They carry a fifth of the current, which is why the remaining error is small next to the one that MN1 had when it carried all of it.

## First attempt: the d1-ng loop rang

The first version had no CB and still had MP1 to MP3 at 10u/1u. The whole-IP startup bench at tt (`signoff sim signoff/tia.toml startup --corner tt`) ended its 1 us ramp at 0.190 V against 0.310 V. bias_start on that schematic gave:

| Corner | vref_peaking_db | t_vref_1us_us |
|---|---|---|
| tt | 11.1 | 129 (never settled) |
| slow_cold | 9.6 | 129 (never settled) |
| fast_hot | 14.1 | run stopped after 10 minutes |

The kicked copy did not come back at tt or slow_cold. RD takes d1 apart from ng, so MN1, RD and MN7 form a loop of gain gm1/gm7, about 4, with the large gate capacitance of ng and the small one of d1 as its poles. A disturbance that pushes ng up lets MN1 pull d1 below ng, MN3 then turns MN4 off, and the multiplier falls towards its off state until the start-up circuit kicks it again.

With MP1 to MP3 at 40u/2u (for supply sensitivity, see the note on it) and still no CB, the peaking fell to 6.1 dB (tt), 8.1 dB (slow_cold) and 4.3 dB (fast_hot), and the kicked copy recovered. CB, a cap_cmim across RD, holds d1 to ng for fast disturbances, so the branch behaves as a plain diode above a few MHz. bias_start with CB at 0.15 pF still peaked by 1.6 to 2.9 dB, and at 0.34 pF gave 0 dB at every corner and crossing. CB is 1 pF, about three times that. With it (`signoff sim signoff/tia.toml bias_start --corner tt,slow_cold,fast_hot` and the crossings) vref_peaking_db is 0 at all eight corners and the kicked copy is back within 2 mV 0.33 to 0.58 us after 0.3 pC into ng.

## What moved

Iu now follows the law at the hot corners, so Iu and VCM rose there. From the headroom bench (iu_ua, ivbp_ua, and vout at zero input):

| Corner | Iu before (uA) | Iu now (uA) | vbp copy before (uA) | vbp copy now (uA) | VCM before (V) | VCM now (V) |
|---|---|---|---|---|---|---|
| tt | 9.99 | 10.20 | 10.28 | 10.36 | 0.313 | 0.312 |
| slow_cold | 5.23 | 5.33 | 5.20 | 5.26 | 0.240 | 0.238 |
| fast_hot | 17.38 | 19.12 | 18.48 | 19.74 | 0.357 | 0.383 |
| slow_hot | 10.48 | 10.88 | 10.62 | 10.88 | 0.353 | 0.362 |
| fast_cold | 9.24 | 9.35 | 9.68 | 9.64 | 0.259 | 0.251 |
| fast_hot_low | 16.72 | 18.94 | 17.43 | 19.23 | 0.340 | 0.379 |
| ss_bcs | 8.76 | 8.93 | 8.64 | 8.75 | 0.242 | 0.240 |
| ff_wcs | 9.37 | 11.26 | 10.09 | 11.57 | 0.319 | 0.374 |

The higher VCM at the hot corners with a 1.08 V supply costs the core amplifier's tail M5 its headroom. hr_amp_m5_zero_mv went from 41 to -12 mV at fast_hot_low, from 10 to -1 mV at slow_hot and from 151 to 77 mV at ff_wcs. The rows still hold at tt, slow_cold and fast_hot (dc, ac, stb, settle, noise, tran and buf_stb were run there with `signoff sim signoff/tia.toml BENCH --samples 0 --corner tt,slow_cold,fast_hot`).
