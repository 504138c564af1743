# Range control through the OpenROAD flow

`make flow` runs tia_rangectl through the stock ORFS flow for ihp-sg13g2 with `flow/config.mk` and `flow/constraint.sdc`, in build/flow. Then `scripts/flow_sta.tcl` times the routed design in OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with the extracted SPEF. The bench `flow` runs that target and reads routing DRC and antenna counts from the detailed router's log and report.

## Constraints

The design has no clock. Every path from range_select to the four enables must be within 2 ns, and the minimum delay is 0. The ports carry the estimated gate and wire loads of the feedback and compensation switches (0.12 pF on sel_a, 0.06 pF on sel_a_n, 0.02 pF on sel_b and sel_b_n). Cell and net delays are derated by 5% both ways.

The cross-coupled NAND pair is a combinational loop. Left alone, OpenSTA breaks it at one NAND's B input and never times the sequence that goes through it. The timing script cuts it at u_nand_a and then at u_nand_b, so that both make-before-break sequences are timed, and reports the worst of the four slacks at each corner.

Every cell and net is marked do-not-touch and the ports are left unbuffered, because the netlist is the design. A buffer on an output port would put the read-back ahead of the driven net.

## Problems met

The stock power grid stopped with PDN-0185 on a 40 um core, which is narrower than the 40 um that its TopMetal1 straps need with their 13.6 um offset. The core is now 100 um square, far more than the 14 cells need.

Cells marked do-not-touch are skipped by the power grid's global connections (ODB-0383), which would leave their supply pins open. The mark is lifted just before the power grid step and set again right after it.

## Results

`signoff sim signoff/tia.toml flow --corner tt` printed these figures. The bench's whole run took 49 s. `make flow` alone took 45 s with the flow on two threads (NUM_CORES=2).

| Figure | Value |
|---|---|
| drc_violations | 0 |
| antenna_violations | 0 |
| violations | 0 |
| slack_slow_ns | 0.372 (minimum delay) |
| slack_fast_ns | 0.182 (minimum delay) |
| worst maximum-delay slack, slow | 0.800 |
| worst maximum-delay slack, fast | 1.462 |

The flow's `make lvs` fails as installed and was not run.
