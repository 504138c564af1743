# Control logic bench

The bench `logic` runs tia_ctl's RTL in Icarus inside ngspice through d_cosim, with the Verilog-A amplifier model on its outputs. RANGE1, RANGE0, EN, READY and DARK5 to DARK0 are voltages with 0.2 ns edges, turned into logic by adc_bridges at half supply. READY stands for the bias block's readiness, which comes 1.2 to 4.6 us after EN and goes within nanoseconds of EN's fall, so it is a stimulus of its own here. tia_ctl takes it as ready_n, the bias timer's node itself, and the bench's wrapper feeds the complement of READY to that port. sel_a, sel_b, sel_c, shunt and d5 to d0 come back as voltages through dac_bridges and drive the model. The model's pd pin both stops its amplifier and pulls IIN and OUT to VSS, which in tia_top is the job of the switches on shunt, so it is driven from shunt and the output levels show when the shunt lets go. A photocurrent of 0.8 uA plus the 31 nA that the photodiode's 10 MOhm shunt resistance draws at VCM gives 0.320 V in range A, 0.395 V in range B and 1.143 V in range C, and DAC code 42 lowers these by 0.41 uA through the range's resistor.

The kit's cell Verilog has zero specify delays, so the bench annotates each instance with a delay from `benches/logic/tia_ctl.sdf`. `make ctl-sdf` generates it with `scripts/ctl_sdf.tcl`, which runs OpenSTA's write_sdf (`sta`) on the synthesised netlist with the typical Liberty at the loads of the flow's constraints (0.12 pF on sel_a, 0.3 pF on pd and pd_n, 0.1 pF on shunt). `scripts/ctl_sdf_post.tcl` keeps the larger of each arc's early and late delay and rounds it to 10 ps. OpenSTA gives no delay on the arcs where it breaks a loop (the B inputs of the hold gates, hold_b's D input and ready_a's B input), so each of those takes the slowest rise and the slowest fall of its own cell's other arcs. `make logic` cuts the eight cells that tia_ctl uses out of the kit file into `build/logic/kit_cells.v`, because Icarus stops on other cells of that file.

## Stimulus

| Change | At (us) | Inputs | Asked for | Shunt |
|---|---|---|---|---|
| start | 0 | EN low, READY low, RANGE 00, DARK 0 | nothing | on |
| 1 | 3 | EN rises | A | on |
| 2 | 4.5 | READY rises | A | off |
| 3 | 15 | RANGE 01 | B | off |
| 4 | 18 | RANGE 10, both bits at once | C | off |
| 5 | 21 | DARK 42 | C | off |
| 6 | 24 | RANGE 00, new enable held 5 ns | A | off |
| 7 | 27 | RANGE 01, new enable held 5 ns | B | off |
| 8 | 30 | RANGE0 falls, RANGE1 rises 1 ns later (through 00) | C | off |
| 9 | 33 | RANGE1 falls, RANGE0 rises 0.3 ns later (through 00) | B | off |
| 10 | 36 | RANGE 11 | C | off |
| 11 | 39 | RANGE1 falls, RANGE0 falls 0.5 ns later (through 01) | A | off |
| 12 | 42 | RANGE 10, EN falls 0.15 ns later, READY about 2 ns after EN | nothing | on |
| 13 | 45 | RANGE 01 with EN low | nothing | on |
| 14 | 48 | EN rises | B | on |
| 15 | 51 | READY rises, 3 us after EN | B | off |
| 16 | 60 | DARK 21 | B | off |

At changes 6 and 7 the wrapper forces the asked-for range's true enable low for 5 ns, as a slowly rising net would, so the old enable has to wait for it. READY rises 1.5 us after EN at the first wake and 3 us after it at the second, the slow end of the bias start. Segments after READY rises are at least 9 us long, because the model's VCM returns with a 1 us time constant.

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
| shunt off | EN AND READY rises | shunt falls or shunt_n rises other than once, or before EN and READY are both high |
| shunt on | EN or READY falls while both were high | shunt rises or shunt_n falls other than once, or more than 2 ns after the first of the two falls |
| shunt still | every other change | shunt or shunt_n switches |
| shunt at rest | start and every change | shunt is not NOT (EN AND READY) |
| shunt complement | start and every change | shunt_n is not the complement of shunt |
| output level | start and every change | the model's output late in the segment is more than 10 mV from the expected level (0 V while the shunt is on) |

A change through a fourth code is not plain, so the order within it is judged by the loop check alone, and the range passed through may switch freely. A change of READY alone is judged like a change of DARK alone, so no enable may switch. The 2 ns bound on the shunt is the flow's bound from an input to an output. This gives 177 checks. The bench stops with an error if the log holds other than 16 changes, an input is not 0 or 1 at a change, a line does not parse or a level is missing.

The power-up test holds range1, range0, en and ready at each of their 16 values from time zero, with DARK at 38 and every net unknown, and reads the 22 outputs of each instance after 20 ns. Every X or Z counts towards unknown_outputs.

## Results

`signoff sim signoff/tia.toml logic --corner tt -j 1` printed the following with the model of build/model/tia_amp.osdi at its tt defaults. The run took 29 s on a machine shared with other jobs.

| Figure | Value |
|---|---|
| checks | 177 |
| failures | 0 |
| unknown_outputs | 0 |

In that run shunt rose 0.47 ns after EN fell and fell 0.35 ns after READY rose.

The planted fault `tests/faults/readback_ahead_of_driver.patch` reads range B's late enable from enable_b, ahead of the predriver and driver. On a copy of the project with the patch applied, the same command gave failures = 5: sel_b_late rose before sel_b at each of the three changes to B, and at the held change range A turned off while sel_b was still low, so the loop opened.

## Time step

At a 1 ns step the dac_bridges lost some of d_cosim's output events. pd stayed high after EN rose at 3 us, so the model stayed powered down, and the DAC bits missed the rise at 48 us, while the edge log was right. The level checks caught it. At 0.2 ns every level is right, and the run takes 12 s instead of 3 s.

## Timescale of the RTL

The kit's cells and the d_cosim wrapper carry their own `timescale`. Without one of its own, the RTL would inherit the timescale of whichever file Icarus reads before it (`iverilog -Wall` warns that it is inherited from another file), so its time unit would follow the order of the files on the command line. The module states `timescale 1ns / 1ps`, the same as the wrapper.
