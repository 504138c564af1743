# Operating point at ss with bcs passives

**Seen.** After tia_ctl, range C and power-down were added, `signoff sim signoff/crossings.toml ac --corner ss_bcs --samples 0` and the pd bench there stopped with "Transient op failed, timestep too small": direct Newton, dynamic and true gmin stepping and source stepping all failed on the first operating point. The same decks solved at tt, slow_cold and fast_hot. On a copy of the failing deck KLU alone solved it, but KLU breaks .noise.

**Tried**, on copies of the failing ac deck with only the first operating point:

| Change | Range A | Range C |
|---|---|---|
| none | fails | |
| itl1 = 1000, itl2 = 500 | fails | |
| gminsteps = 100, srcsteps = 100 | fails | |
| KLU | solves | |
| nodesets on pd and pd_n only | fails | solves |
| nodesets on the control's outputs in range A, awake | solves | fails in the ac bench |

**Fix.** tia_core starts the control's outputs in range A and awake with `.nodeset`, which only starts the iteration. With that alone range C's operating point in the ac bench still failed at ss_bcs. After the dark-current DAC was placed on IIN and IIN's power-down switch was split (see the note on its leakage noise), every range solved there with the same nodesets, so the remaining failure seems to have been a marginal case rather than a missing state. We did not find a single cause. The operating point of the whole IP stays marginal at that crossing, and the crossings run is where it would show again.
