# Range control bench

The bench `logic` runs tia_rangectl's RTL in Icarus inside ngspice through d_cosim, with the Verilog-A amplifier model on its enables. RANGE is a voltage with 0.2 ns edges, turned into logic by an adc_bridge at half supply, and the four enables come back as voltages through dac_bridges that drive sel_a and sel_b of the model. A 3 uA photocurrent gives 0.342 V in range A and 0.612 V in range B, so the two levels are far apart.

The kit's cell Verilog has zero specify delays, so the bench annotates each instance with a delay from `benches/logic/tia_rangectl.sdf`. The values are rounded from the typical Liberty at the loads of the flow's constraints, with inv_8 driving 0.12 pF on sel_a. The four cells are cut out of the kit file by `make logic` into `build/logic/kit_cells.v`, because Icarus stops on other cells of that file.

## Stimulus and checks

RANGE goes A, B, A, B, A, one segment of 2 us each. In the last two changes the wrapper holds the new range's true enable low for 5 ns, as a slowly rising net would, so the old enable has to wait for it. Every edge of the enables and of the read-back nets sel_a_late and sel_b_late is logged in ps and judged by `scripts/logic_check.tcl`.

| Check | At | Fails when |
|---|---|---|
| new range first | every change | sel_new rises or sel_new_n falls after the old range starts to turn off |
| read-back | every change | sel_new_late rises before sel_new itself |
| old range waits | every change | sel_old falls or sel_old_n rises before sel_new_late is high |
| one edge | every change | an enable switches more than once or not at all |
| rest | start and every change | the four enables are not exactly one range on, with true and complement opposite |
| output level | start and every change | the model's output late in the segment is more than 20 mV from VCM + Z I |

This gives 26 checks. The bench stops with an error if the log holds other than four changes, a line does not parse, or a level is missing.

The power-up test holds range_select at 0 in one instance and at 1 in another from time zero, with every net unknown, and reads the four outputs of each after 20 ns. Every X or Z counts towards unknown_outputs.

## Results

`signoff sim signoff/tia.toml logic --corner tt` printed the following with the model of build/model/tia_amp.osdi at its tt defaults.

| Figure | Value |
|---|---|
| checks | 26 |
| failures | 0 |
| unknown_outputs | 0 |

The planted fault `tests/faults/readback_ahead_of_driver.patch` reads range B's late enable from enable_b, ahead of the predriver and driver. On a copy of the project it gave failures = 3. At the first change to B the read-back rose 60 ps before sel_b, and at the held change range A turned off while sel_b was still low.

## Timescale of the RTL

rtl/tia_rangectl.sv had no `timescale`, while the kit's cells and the d_cosim wrapper carry their own. Icarus then lets the module inherit the timescale of whichever file is read before it (`iverilog -Wall` warns "timescale for tia_rangectl inherited from another file"), so its time unit would follow the order of the files on the command line. The module now states `timescale 1ns / 1ps`, the same as the wrapper.
