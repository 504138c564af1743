# NMOS mirror of the DAC's reference

The first reference branch had MNA and MNB on fingers of w=2u, l=2u. The DAC gave 830 nA of full scale and a 13.19 nA step at tt (`signoff sim build/dac.toml dac --corner tt`), 30% above Iu/1024 with Iu at 10.36 uA. An operating-point printout of the same circuit showed MNB carrying 414.6 nA where MPC's 5332 nA over 16 is 333 nA. The mirror sat at 0.23 V of Vgs, near weak inversion, and MNB's drain was at 0.55 V against 0.23 V on the diode, so drain-induced barrier lowering carried 24% more current in MNB. A lone pair of these fingers at equal Vds gave a ratio of exactly 16.00, and 14.48 with MNB at 0.55 V, so the fingers themselves match.

A finger of w=1u, l=4u left 11% (369 nA). The mirror now runs on fingers of w=0.5u, l=10u: the diode moves up to 0.39 V, close to MNB's drain, and MNB carries 339.7 nA against 330.7 nA, 2.7% high.

The same printout showed why the fingers must keep one width. A single 16u finger at the same Vgs carried 31.8 times the current of a 1u finger, not 16, from the narrow-width effect.
