# Make-before-break enables of three ranges

tia_ctl turns RANGE1 and RANGE0 into three requests, one for each range, all low while EN is low. An enable is on while its range is asked for, or while it has been read back high and no other range is both asked for and read back:

    sel_x = req_x OR (en AND late_x AND NOT ready_y AND NOT ready_z),  ready_y = req_y AND late_y

late_x is sel_x read back from its driven net through two inverters. A new enable therefore turns on at once, and the old one stays on until the new driven net is high enough to switch an inverter. In gates, each request comes from a NOR of the buffered inputs (req_a = NOR3(range1, range0, en_n), req_c = NOR2(range1_n, en_n)), the ready terms are NAND2s, the holds are NAND4s with en, and each enable is a NAND2 of the inverted request and the inverted hold. The AND-OR-invert cells would be smaller, but their Verilog models do not load into Icarus (see "Reading the kit's standard-cell Verilog").

| Situation | What happens |
|---|---|
| EN low | every request and hold is low, so every enable is off |
| EN rises | only the asked-for request rises. No late copy is high, so no other enable can turn on |
| Change from X to Y | sel_y turns on. sel_x is held until ready_y, then turns off |
| Power-up with an input held | the asked-for enable turns on, its ready term releases the unknown holds of the others, and every output is known within 20 ns |

## Changes through a fourth code

A skew between RANGE1 and RANGE0 asks for a third range for a moment (B to C through 00 asks for A). The third range's enable turns on like any other and can take over the hold, so the loop stays closed whichever range is asked for. In the logic bench (`signoff sim signoff/tia.toml logic --corner tt -j 1`), B to C with RANGE1 1 ns late turned A on, and A was read back at 30.00185 us, before C was asked for. B then turned off as in a change from B to A, C came on at 30.00261 us, and A turned off after C's read-back.

A short skew can make the passed range's enable pulse twice. In the bench, C to B with RANGE0 0.3 ns late turned sel_a on at 33.00175 us and off again 230 ps later when A's request fell. A's read-back, already on its way, then set A's hold, so sel_a came on again from 33.00227 to 33.00251 us, until B was read back. C stayed on until 33.00236 us and B was on from 33.00194 us, so the loop never opened. Cc_X follows sel_a, so such a skew switches it twice as well.

The ready terms take each request one inverter earlier than the enables do. A request that falls just as its enable is read back can pulse its ready term and release the other ranges, but the enable's own hold engages 0.11 ns after the read-back (NAND4 at typical), before the later request edge reaches the enable's NAND2. So a range that releases the others always stays on itself.

## EN during a change

When EN falls during a change, every request falls and the enables turn off. In the bench, EN fell 0.15 ns after a change from A to C. sel_c had already started to rise, so it was high for 0.26 ns before every enable was off, 0.8 ns after the change. With EN low, changes of RANGE move no enable, and EN's rise turns on only the range asked for at that time.
