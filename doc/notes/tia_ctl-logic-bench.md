# Control logic bench

The bench `logic` runs tia_ctl's RTL in Icarus inside ngspice through d_cosim, with the Verilog-A amplifier model on its outputs. RANGE1, RANGE0, EN and DARK5 to DARK0 are voltages with 0.2 ns edges, turned into logic by adc_bridges at half supply. sel_a, sel_b, sel_c, pd and d5 to d0 come back as voltages through dac_bridges and drive the model. A photocurrent of 0.8 uA plus the 31 nA that the 10 MOhm shunt draws at VCM gives 0.320 V in range A, 0.395 V in range B and 1.143 V in range C, and DAC code 42 lowers these by 0.41 uA through the range's resistor.

The kit's cell Verilog has zero specify delays, so the bench annotates each instance with a delay from `benches/logic/tia_ctl.sdf`. We wrote it with OpenSTA's write_sdf from the synthesised netlist and the typical Liberty at the loads of the flow's constraints (0.12 pF on sel_a, 0.3 pF on pd and pd_n), rounded to 10 ps. OpenSTA gives no delay on the arcs where it breaks a loop (the B inputs of the hold gates and one ready gate), so each of those takes the slowest arc of its own cell. `make logic` cuts the eight cells that tia_ctl uses out of the kit file into `build/logic/kit_cells.v`, because Icarus stops on other cells of that file.

## Stimulus

| Change | At (us) | Inputs | Asked for |
|---|---|---|---|
| start | 0 | EN low, RANGE 00, DARK 0 | nothing |
| 1 | 3 | EN rises | A |
| 2 | 15 | RANGE 01 | B |
| 3 | 18 | RANGE 10, both bits at once | C |
| 4 | 21 | DARK 42 | C |
| 5 | 24 | RANGE 00, new enable held 5 ns | A |
| 6 | 27 | RANGE 01, new enable held 5 ns | B |
| 7 | 30 | RANGE0 falls, RANGE1 rises 1 ns later (through 00) | C |
| 8 | 33 | RANGE1 falls, RANGE0 rises 0.3 ns later (through 00) | B |
| 9 | 36 | RANGE 11 | C |
| 10 | 39 | RANGE1 falls, RANGE0 falls 0.5 ns later (through 01) | A |
| 11 | 42 | RANGE 10, EN falls 0.15 ns later | nothing |
| 12 | 45 | RANGE 01 with EN low | nothing |
| 13 | 48 | EN rises | B |
| 14 | 60 | DARK 21 | B |

At changes 5 and 6 the wrapper forces the asked-for range's true enable low for 5 ns, as a slowly rising net would, so the old enable has to wait for it. Segments after EN rises are 12 us long, because the model's VCM returns with a 1 us time constant.

## Checks

Every edge of the inputs, the outputs and the read-back nets is logged in ps and judged by `scripts/logic_check.tcl`. Input edges within 20 ns of a change's first edge belong to that change.

| Check | At | Fails when |
|---|---|---|
| loop closed | range change with EN high | at some moment no range has sel high and sel_n low |
| read-back | range change with EN high | sel_new_late rises before sel_new |
| one edge | range change with EN high | an enable of the old or new range switches more than once or not at all |
| new range first | plain range change | sel_new rises or sel_new_n falls after the old range starts to turn off |
| old range waits | plain range change | the old range starts to turn off before sel_new_late is high |
| EN rise | EN rising | any other range's enable switches, or the asked-for one switches other than once |
| still | EN held low, or DARK alone | any enable switches |
| quiet | every change | any enable switches later than 20 ns after the change's last input edge |
| enables at rest | start and every change | the enables are not the asked-for range alone, or all off with EN low |
| DAC bits at rest | start and every change | d and d_n do not hold DARK, or all off with EN low |
| pd at rest | start and every change | pd is not NOT EN, or pd_n is not EN |
| output level | start and every change | the model's output late in the segment is more than 10 mV from the expected level (0 V with EN low) |

A change through a fourth code is not plain, so the order within it is judged by the loop check alone, and the range passed through may switch freely. This gives 115 checks. The bench stops with an error if the log holds other than 14 changes, an input is not 0 or 1 at a change, a line does not parse or a level is missing.

The power-up test holds range1, range0 and en at each of their eight values from time zero, with DARK at 38 and every net unknown, and reads the 20 outputs of each instance after 20 ns. Every X or Z counts towards unknown_outputs.

## Results

`signoff sim signoff/tia.toml logic --corner tt` printed the following with the model of build/model/tia_amp.osdi at its tt defaults. The run took 12 s.

| Figure | Value |
|---|---|
| checks | 115 |
| failures | 0 |
| unknown_outputs | 0 |

The planted fault `tests/faults/readback_ahead_of_driver.patch` reads range B's late enable from enable_b, ahead of the predriver and driver. On a copy of the project it gave failures = 5: sel_b_late rose before sel_b at each of the three changes to B, and at the held change range A turned off while sel_b was still low, so the loop opened.

## Time step

At a 1 ns step the dac_bridges lost some of d_cosim's output events. pd stayed high after EN rose at 3 us, so the model stayed powered down, and the DAC bits missed the rise at 48 us, while the edge log was right. The level checks caught it. At 0.2 ns every level is right, and the run takes 12 s instead of 3 s.

## Timescale of the RTL

The kit's cells and the d_cosim wrapper carry their own `timescale`. Without one of its own, the RTL would inherit the timescale of whichever file Icarus reads before it (`iverilog -Wall` warns that it is inherited from another file), so its time unit would follow the order of the files on the command line. The module states `timescale 1ns / 1ps`, the same as the wrapper.
