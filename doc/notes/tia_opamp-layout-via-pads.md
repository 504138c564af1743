# Via stacks below the minimum metal area

The same first DRC run gave 39 violations of M3.d and 5 of M4.d (minimum area 0.144 um2). They were the stacks where the right side's tracks climb from metal2 to metal4 beside the channel, and the stacks under Cg7's drops. Each via leaves only its own enclosure, about 0.29 um x 0.29 um (0.084 um2), on the metals between. `stack` now paints a 0.4 um x 0.4 um pad (0.16 um2) on every metal between the bottom and top of a stack, and both rules clear.
