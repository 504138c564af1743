# Glitch at the change from range B to range A

The hold switch Mh keeps Cc_X's free plate at the replica level (0.46 V against 0.44 V on M6's gate at tt), so closing the Cc_X switch moves almost no charge. A transient in scratch (range A feedback stand-in, 20 uA, sel_a and sel_a_n from sg13g2_buf_4 and sg13g2_inv_4) still showed out dipping when sel_a rose, by 0.20 V at tt, 0.11 V at slow_cold and 0.25 V at fast_hot, for a few ns. Out is back within 0.2 mV of its level 50 ns after the edge at every corner. The dip comes from the switch itself. The 36u NMOS draws its channel charge from M6's gate and its gate edge couples onto the node, while the PMOS at 0.44 V barely forms a channel to cancel this.

Without the hold (plate left at 0 V, as after a power-up in range B) the excursion at tt was only 0.09 V, because the charge sharing happens to oppose the injection. In an earlier compensation set, a half-size dummy NMOS (18u, drain and source on M6's gate, gate on sel_a_n) brought the worst excursion with the hold in place from 0.17 V down to 0.08 V. It depends on the skew between sel_a and sel_a_n from tia_rangectl and adds about 0.15 pF to M6's gate in range B, so we left it out of the first cut until the real control edges are known.

## In the whole IP

tran's glitch figure first measured OUT against its new level, so a change at full scale counted the intended step between the two ranges' levels (0.36 V at tt) as glitch. scripts/tran_post.tcl now counts only what leaves the span from the level before the change to the level after it, and a tcltest case plants an undershoot and an overshoot on the two full-scale changes to check it. Read that way from the same runs (`signoff sim signoff/tia.toml tran --corner tt,slow_cold,fast_hot`), the worst glitch at each corner went from 468, 252 and 565 mV with the first-cut switch (36u and 24u) to 111, 60 and 135 mV with the switch at its budget (8u and 4u). The first-cut's worst cases were the changes at rest, where old and new level are the same, so the old reading gave the same figures for them. The recovery stays at the first track end, 150 ns after each change.
