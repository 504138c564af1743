# Reading the kit's standard-cell Verilog

Neither Yosys nor Icarus can read sg13g2_stdcell.v as installed. Yosys's `read_verilog -lib` stops with a syntax error at the first conditional specify path (line 165), and `-specify` stops at the first `ifnone` path. Icarus and read_slang reject `ifnone` on edge-sensitive paths ("sorry: ifnone with an edge-sensitive path is not supported").

Yosys reads the cells from the Liberty file instead, which gives the same black boxes. `make ctl-check` synthesises the RTL that way:

    yosys -p 'read_liberty -lib /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib;
              read_slang rtl/tia_ctl.sv; hierarchy -check -top tia_ctl; check -assert; synth -top tia_ctl -flatten'

For Icarus, `make logic` cuts the cells that tia_ctl uses (inv_1, inv_2, inv_4, inv_8, nand2_1, nand4_1, nor2_1, nor3_1) out of the kit file. Their specify blocks contain no `ifnone`. The AND-OR-invert cells of the kit (a22oi_1, for example) do, so tia_ctl builds its hold terms from NAND gates instead.

The kit's specify delays are all zero, so a zero-delay run only shows the final states. The logic bench annotates delays from the typical Liberty through an SDF file.
