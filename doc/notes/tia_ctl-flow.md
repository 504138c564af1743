# Control logic through the OpenROAD flow

`make flow` runs tia_ctl through the stock ORFS flow for ihp-sg13g2 with `flow/config.mk` and `flow/constraint.sdc`, in build/flow. Then `scripts/flow_sta.tcl` times the routed design in OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with the extracted SPEF. The bench `flow` runs that target and reads routing DRC and antenna counts from the detailed router's log and report.

## Constraints

The design has no clock. Every path from an input to an output must be within 2 ns, and the minimum delay is 0. READY, an asynchronous level from the bias block, is bounded like the other inputs. Cell and net delays are derated by 5% both ways. The ports carry estimated gate and wire loads:

| Ports | Load (pF) |
|---|---|
| sel_a | 0.12 |
| sel_a_n | 0.06 |
| sel_b, sel_b_n, sel_c, sel_c_n | 0.02 |
| d5 to d0, d5_n to d0_n | 0.02 |
| pd, pd_n | 0.3 |
| shunt | 0.1 |
| shunt_n | 0.01 |

Every cell and net is marked do-not-touch and the ports are left unbuffered, because the netlist is the design. A buffer on an output port would put the read-back ahead of the driven net.

## Timing the loops

Each enable holds itself through its own read-back, and each range's ready gate releases the other two, so the netlist holds a self-loop for every range and cross loops between every pair. Left alone, OpenSTA breaks them where it likes and never times some make-before-break sequences. The timing script cuts the B input of every hold gate and keeps one ready gate at a time, cutting the other two whole. That times, for each range, the sequence from an input through the new enable, its read-back and its ready gate to the old enables. The script reports the worst maximum and minimum slack of each of the three runs at each corner.

A first version cut only the read-back input of the two other ready gates and gave -0.142 ns at the slow corner. Its worst path ran from RANGE1 through ready_a's request input into hold_b, then through range B's driver and read-back into ready_b and hold_a, to sel_a. That chains one range's release into another's, which no input change can do, since a range's ready gate only acts while its range is asked for. Cutting the other ready gates whole removes such paths.

## Problems met

The stock power grid stopped with PDN-0185 on a 40 um core, which is narrower than the 40 um that its TopMetal1 straps need with their 13.6 um offset. The core is 100 um square, far more than the 54 cells need (455 um2, 5% utilisation).

Cells marked do-not-touch are skipped by the power grid's global connections (ODB-0383), which would leave their supply pins open. The mark is lifted just before the power grid step and set again right after it.

## Results

The figures are from the flow bench in the CI run of 27a7a65 (`signoff run signoff/tia.toml`), and the last two rows are from the same run's `build/flow/sta.txt`. Run alone by `signoff sim signoff/tia.toml flow -j 1`, the bench took 50 s with the flow on two threads (NUM_CORES=2).

| Figure | Value |
|---|---|
| drc_violations | 0 |
| antenna_violations | 0 |
| violations | 0 |
| slack_slow_ns | 0.130 (maximum delay, range B's sequence) |
| slack_fast_ns | 0.126 (minimum delay, DARK5 to d5_n) |
| worst minimum-delay slack, slow | 0.228 |
| worst maximum-delay slack, fast | 1.160 |

With the shunt driven from a NAND of en_p and ready, OpenSTA's report_checks on the routed design, set up as `scripts/flow_sta.tcl` does with range C's ready gate kept, showed the slowest path at the slow corner running from EN through hold_c, range C's driver and read-back, ready_c and hold_a to sel_a, 1.885 ns against the 2 ns bound (slack 0.115 ns). With the NOR of en_n and ready_n that the control now has, the flow's own timing (build/flow/sta.txt in the CI run of 27a7a65) gives the worst maximum-delay slack at the slow corner in range B's sequence, 0.130 ns, and 0.153 ns in range C's; report_checks was not run again on this netlist.

The flow's `make lvs` fails as installed and was not run.
