# Ready timer and the operating point at slow_cold and ss_bcs

**Seen.** The first ready timer charged its capacitor toward VDD from a PMOS copy on vbp, with MRR emptying it in power-down, and ready was high once the capacitor had passed an inverter's threshold. With it, the first operating point of ac and pd at slow_cold on the schematic core failed in dynamic and true gmin stepping and in source stepping, and the transient fallback ended with every node NaN, the trouble first shown at Rf_A's internal resistor node. tt and fast_hot solved, as did the pd bench at slow_cold on the extracted core.

**Tried**, each on a copy of the failing ac deck at slow_cold (schematic), first operating point only:

| Change | Result |
|---|---|
| none | fails |
| nodesets on the timer, ready and the control's shunt nets | fails |
| gminsteps = 50, srcsteps = 50 | fails |
| a weak pull-up on the timer node, so that it sits at VDD in DC whatever the bias | fails |
| timer present, ready from an ideal source at VDD | solves |
| ready from the timer, the switches on IIN and OUT tied off | solves |
| ready from the timer, the switch on OUT tied off | fails |
| ready from the timer, the switches on IIN tied off | solves |
| a PMOS copy 16 times stronger (2u/1u) | solves |

**Cause.** In DC the timer node sits at VDD once any current flows from the copy, and at VSS while the bias is off or while gmin outweighs the copy's 125 nA. The stepping therefore passes through a point where ready flips and the switches on IIN close, which moves the amplifier from a held, railed state to its linear one between two steps. A stronger copy only moves that flip to an earlier gmin.

**Fix.** The timer now counts the other way: MRR holds its node at VDD in power-down, and once the bias runs MRT, a mirror of the copy, empties CRT. In DC the node is low whatever the bias does, because any current from MRT and gmin both pull it down. With this timer the same ac deck solved at slow_cold on the schematic core.

The crossings run (`signoff run signoff/crossings.toml` in CI) then failed ac's and pd's first operating point at ss_bcs. Three inverters still stood between the timer node and the control, and gmin pulls the middle one low as it pulls every node, so during the stepping ready came up after pd and the switches closed on a running core for a while. A copy of the failing deck solved with the switches on pd instead of shunt, and with the inverters taken out and the timer node going straight into a NOR gate with en_n in tia_ctl. That is the design now: the node is the port ready_n, and the NOR gate sits at the same depth as en_p, so shunt settles in the stepping as early as pd does.

The netlist as built from the schematic and the synthesised control still fails two operating points at ss_bcs (`signoff sim crossings/all.toml ac pd --corner ss_bcs`): ac's for range C at full scale, after ranges A and B and range C at rest have solved, and pd's first. A copy of the ac deck with rshunt at 1 GOhm in place of 10 GOhm solved, and copies with gmin at 1e-11 or 1e-10, with noopiter, or with itl1 at 100 did not. The same copy that solved by hand differs from the built one only in the order of the control's cells and a 10 fF wire load on ready_n, so we read this as the whole IP's operating point being marginal, not as a fault of the timer. We did not find the node that makes it so. Both rows are on the open list, as is range C's noise at slow_cold, which fails its operating point the same way and had solved in one sign-off run with the inverters in place.

The first version of this polarity drew the timer current from a copy of MN7 on ng, 2u/1u in weak inversion. At slow_cold it had not released 9.5 us after EN's rise (`signoff sim signoff/tia.toml pd --corner slow_cold`, extracted core), against 2.5 us at tt, because a small device in weak inversion strays far from its width ratio when cold. MRT now mirrors a strong-inversion PMOS copy on vbp, which follows Iu as the other currents of the IP do.

The wake bench starts its transient from the operating point with EN low, where MRR holds the timer node at VDD through a closed switch, so that state is as well defined.
