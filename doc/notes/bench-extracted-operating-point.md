# Operating point of the whole IP with the extracted amplifier

**Seen.** With tia_opamp taken from its layout, the first `signoff run signoff/tia.toml` ended SIGNOFF FAIL on the ratio row: 2 of the 90 mismatch runs of dc (slow_cold samples 12 and 27) gave no value. In both, ngspice's direct Newton, dynamic gmin, true gmin and source stepping failed, its transient fallback stopped with "timestep too small", and the deck had no sweep to read. Sample 12 had solved its first operating point and failed at the first point of the range A sweep, which ngspice solves again from the start. Each extracted run took about 60 s, against under 2 s on the schematic.

**Cause.** The extracted amplifier has one transistor per finger, about 480 PSP devices each with its own internal nodes and its own mismatch draw, where the schematic has 20 multi-finger devices. The whole IP's operating point was already marginal on the schematic (direct Newton fails on every run and some samples need source stepping, see the note on the operating point of the whole IP); with the larger matrix some samples need more than ngspice's 100 iterations in a stepping stage, and the stage then fails.

**Tried**, each with `signoff sim signoff/tia.toml dc --corner slow_cold --samples 30` or on copies of the failing samples' decks:

| Change | Failing samples left |
|---|---|
| none | 12 and 27 |
| nodesets on every inner node of the core (in tia_core) | 27 and 30 |
| KLU alone | 12 |
| itl1 = 1000, itl2 = 500 alone | none of 27 and 30 (run on those two), 60 s to 100 s each |
| ngspice's transient operating point over a 20 us supply ramp (optran) | sample 12 came out with Z_A = 7.3 kOhm from a point that had not settled; another kept the bias off |
| KLU with itl1 = 1000, itl2 = 500 | none of 30 at slow_cold, 96 s of wall time for the 30 on 8 cores |

**Fix.** dc.sp sets `.option klu itl1=1000 itl2=500` for its own runs, and tia_core starts the core's inner nodes near their values at 1.2 V and 27 C with `.nodeset`, which only starts the iteration. KLU stays out of the sign-off's shared options because it breaks ngspice's .noise. The optran route was dropped: a transient operating point is not a DC solution of the circuit, and here it gave wrong figures without an error.

The dc bench still stops with an error if its operating point draws less than 0.2 mA.
