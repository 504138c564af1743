# Headroom of the first-stage stack

The first stage is a stack of four devices from VDD to VSS on M1's side: the tail M5, the pair device M1, the cascode M4c and the mirror device M4. g6 rests at Vgs6, so M4 and M4c must fit under M6's gate voltage, and M1 must fit between the tail (VCM + Vsg1) and g6. The worst corners for the stack are crossings: ff at 85 C with wcs passives, where thresholds are low and the bias current is at its lowest, for M4 and M4c; ss at 85 C and 1.08 V, where Vsg1 is high and VCM is at its top, for M5; ff at 85 C, where Vgs6 is high against a low Vsg1, for M1.

## The first cut

The first cut had M3, M4, M3c and M4c at l=0.5u with the current density of M6, and M4c's gate at the M6 replica plus two rhigh units. `signoff sim signoff/tia.toml headroom --schematic --corner tt,slow_cold,fast_hot` and the same on `signoff/crossings.toml` gave these worst Vds - Vdsat (mV, zero and full-scale input):

| Corner | M3 | M4 | M3c | M4c | M1 | M5 | M6 | M7 |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | 11 | 45 | 28 | 189 | 219 | 120 | 317 |
| slow_cold | 30 | 29 | 165 | 143 | 167 | 204 | 106 | 140 |
| fast_hot | -44 | -47 | -37 | -55 | 153 | 250 | 90 | 474 |
| slow_hot | 6 | 4 | 26 | 7 | 191 | 10 | 129 | 89 |
| fast_hot_low | -50 | -52 | -27 | -43 | 141 | 41 | 79 | 253 |
| ff_wcs | -17 | -22 | -51 | -74 | 163 | 151 | 98 | 134 |

## Why density alone can't fix it

In the kit's PSP model, Vgs - Vdsat of a saturated NMOS stays close to its threshold at any density, and Vdsat doesn't fall below about 0.145 V at 85 C even in deep weak inversion (a sweep of one device at l=0.15u to 0.75u and 0.5 to 20 uA per square). With M4 at M6's density and length the stack needs Vth6 above Vdsat4c + 0.1 V, and at ff, 85 C, l=0.5u the threshold is 0.19 V. Lowering the density of M3 to M6 together lowers Vgs6 as fast as the saturation voltages: Vgs6 - 2 Vdsat stayed between -54 and -80 mV from 0.5 to 10 uA per square at fast_hot.

## Tries that missed

All of these ran in a scratch copy of the whole IP with the tia_opamp sizes as parameters, at the eight corners of both configurations.

| Try | Result |
|---|---|
| M3, M4 at l=0.15u to 0.2u for a high threshold, cascodes four to eight times wider, vcas from an M3 replica plus rhigh | the input side met its stack, but M4 at M3's density left M4 and M4c 32 to 85 mV in total at ff_wcs, and M1 lost its room to the higher d2 |
| standard cascode mirror, M3c as a diode and M4c's gate on d2 | d2 = Vgs3 + Vgs3c put M2 in triode (-250 mV at tt) |
| M6 at l=0.5u with twice the density, for a higher Vgs6 | M6 itself fell to 23 mV at fast_hot and M1 to 21 mV |

## The fix

The mirror no longer needs its input stack to match its output stack, and M6 gets its gate voltage from threshold rather than overdrive. These devices changed in tia_opamp:

- M3c is removed. M3 is a plain diode (drain and gate on d3), and M4's gate is on d3.
- Rls (rhigh, 0.9 kOhm) is new, from d2 to d3. It lifts d2 towards g6 and cancels the offset that the pair's unequal Vds would give.
- Rc1 and Rc2 are removed. M8 now feeds a stack of two diode-connected replicas, Mrc (M4c at 1/15) over Mrm (M3 at 1/15, widened to centre x4), whose top is vcas.
- M9 is new, one unit from vbp into Mr, which still gives the Cc_X hold level rep.
- M5's gate moved from vbp to its own filter (Rg5a, Rg5b, Cg5), and the M7 filter resistors went from 20 to 60 kOhm (see tia_opamp-bias-filters.md).

M6 is 72u/0.3u (threshold 0.31 V at tt, 0.23 V at fast_hot against 0.27 V and 0.19 V at l=0.5u), M3 and M4 are 90u/0.75u and M4c is 180u/0.5u, all three in weak inversion. The pair is 200u/0.6u, which lowers Vsg1 enough for M5 at slow_hot. M6 and M7 carry 1.4 times the first cut's current (1.33 mA at tt).

| Corner | M3 | M4 | M4c | M1 | M2 | M5 | M6 | M7 |
|---|---|---|---|---|---|---|---|---|
| tt | 172 | 149 | 77 | 107 | 156 | 269 | 110 | 317 |
| slow_cold | 257 | 235 | 68 | 93 | 155 | 236 | 97 | 140 |
| fast_hot | 99 | 75 | 95 | 65 | 123 | 321 | 80 | 474 |
| slow_hot | 163 | 138 | 79 | 103 | 164 | 67 | 123 | 90 |
| fast_cold | 187 | 167 | 78 | 88 | 136 | 497 | 85 | 572 |
| fast_hot_low | 96 | 74 | 90 | 54 | 124 | 109 | 70 | 252 |
| ss_bcs | 271 | 247 | 98 | 67 | 149 | 192 | 76 | 350 |
| ff_wcs | 73 | 53 | 51 | 82 | 124 | 206 | 90 | 135 |

M4 and M4c at ff_wcs share about 105 mV, and M4c's 51 mV is at full scale, where g6 drops by about 30 mV. M1 at fast_hot_low and M4c at ff_wcs pull g6 in opposite directions, so neither can gain much more without a change in the bias law.

## What it cost

The short M6 (gm/gds near 20) and the pair's low Vds at cold (0.19 V) lower the DC gain. `signoff sim signoff/tia.toml opamp_ol --schematic --corner tt,slow_cold,fast_hot` gives 58.2, 58.7 and 55.4 dB, against 60.7, 61.8 and 54.0 dB for the first cut on the same bench (its unit bias now follows T/R like tia_bias). The budget of 60 dB at slow_cold is missed by 1.3 dB. A pair of l=0.75u reached 59.6 dB at slow_cold but cost 6 degrees of range A margin through its input capacitance, a pair of l=1u opened right-half-plane poles in stb at tt and slow_cold, and M6 at l=0.35u gained 0.5 dB while M1 fell to 45 mV at fast_hot_low. Both ranges see the same loop gain at DC, so the ratio stays within 9.877 to 10.103 over five mismatch samples at each corner (`signoff sim signoff/tia.toml dc --samples 5 --corner tt,slow_cold,fast_hot`), and tran's track error is 0.78, 0.70 and 1.01%.
