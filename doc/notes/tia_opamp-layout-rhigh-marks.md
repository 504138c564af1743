# rhigh resistors that LVS did not see

The first extraction of the drawn core found none of the rhigh resistors. `signoff extract signoff/tia_opamp.toml tia_opamp` reported that the resistor at (33.5, 70.77) had no EXTBlock (111/0) and so was no device, with 0 rhigh in the layout against 4 in the schematic ("parallel ones as one"; the series pairs count once), and seven nets unmatched around them. Magic's GDS for its rhigh holds pSD (14/0), SalBlock (28/0) and the resistor marker, but neither nSD (7/0) nor EXTBlock, although the kit's cifout rules list both.

The kit's own rhigh cell in sg13g2_pr.gds carries nSD on every pSD shape and EXTBlock over the pSD of both heads and the SalBlock of the body. `layout/mark_rhigh.py`, run by `make layout` after Magic, adds the same two layers to each rhigh cell of the GDS, and stops with an error if it finds no rhigh or an rhigh without pSD. With it the extraction matches.
