# Reading the kit's standard-cell Verilog

Neither Yosys nor Icarus can read sg13g2_stdcell.v as installed. Yosys's `read_verilog -lib` stops with a syntax error at the first conditional specify path (line 165), and `-specify` stops at the first `ifnone` path. Icarus and read_slang reject `ifnone` on edge-sensitive paths ("sorry: ifnone with an edge-sensitive path is not supported").

For the elaboration check we read the cells from the Liberty file instead, which gives the same black boxes:

    yosys -p 'read_liberty -lib /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib;
              read_slang rtl/tia_rangectl.sv; hierarchy -check -top tia_rangectl; check -assert'

This passes with 14 cells and no problems. For Icarus we cut the four cells that the module uses (sg13g2_inv_1, inv_2, inv_8, nand2_1) out of the kit file, since their specify blocks contain no `ifnone`. The logic testbench will need the same subset or an equivalent.

The kit's specify delays are all zero, so a zero-delay run only shows the final states. To see the order of the enables we also ran the RTL against scratch copies of those four cells with rough delays.
