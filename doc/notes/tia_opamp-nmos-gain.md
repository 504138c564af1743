# Open-loop gain of the plain Miller amplifier

The first cut was the plain two-stage amplifier: a simple NMOS mirror M3/M4 at l=0.5u under the PMOS pair, and M6 at l=0.5u. It gave 50 dB at tt and at slow_cold, against 60 dB needed at slow_cold. The NMOS of this kit has an intrinsic gain gm/gds of only 24 at l=0.5u and 30 at l=1u (0.9 mA, Vds = 0.43 V, slow_cold), and going longer barely helps while Cgg grows with W L. M4 and M6 both load their stages with that poor gds.

We cascoded the mirror (M3c, M4c, same size as M3 and M4) and lengthened the pair to l=0.75u. M6 stays at l=0.5u to keep the gate node small. benches/opamp_ol.sp now gives 60.9 dB at slow_cold and 60.7 dB at tt. At fast_hot the gain is 55 dB, because M4 and M4c sit close to the edge of saturation there.

The headroom fix in tia_opamp-stack-headroom.md shortened M6 to l=0.3u and moved the mirror into weak inversion. With the unit bias of opamp_ol now following T/R, the gain is 58.2, 58.7 and 55.4 dB at tt, slow_cold and fast_hot, and that note records why 60 dB at slow_cold was not kept.
