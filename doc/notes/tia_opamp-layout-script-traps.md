# Magic behaviour that hid failures in the layout script

Three things in Magic and the kit's Tcl let the first versions of `layout/tia_opamp.tcl` finish and write a GDS after something had gone wrong.

- The kit's via procedures (sg13g2::via1_draw and the others) measure the box in internal units. The script had Magic in microns, so every via read as 0.001 um wide and each call printed "Via1 width must be at least 0.2um" and drew nothing, without an error. `via` now switches to internal units around the call and stops if a via is below the kit's size.
- A Tcl error in a script run from the command line is printed as "Error parsing" and Magic then exits with 0. Every step of the script now runs inside `run`, which turns an error into a `layout:` message and exit 1.
- `magic::gencell_makecell` does not call the kit's parameter check, so a 0.05 um gate length was drawn as asked. `place` now calls the device's `_check` procedure first and stops if it changes any value, and afterwards compares the placed cell's bounding box with the one the script expects.

Each case was tried on a copy of the script (a 0.05 um M6, an M6 entry without ng, a 31 um Cb, a missing variable): each stopped with exit 1, a `layout:` line naming the cause and no GDS.
