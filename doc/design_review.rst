Design review
=============

The plan was reviewed before design work started. Each finding below had a
failing case worked by hand, and each now has a test or a run that covers it.
Results name the run that produced them; a miss is shown as a miss and is on
the open list in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - 1
     - A plain NMOS ADC sampling switch stops conducting near 0.45 V at
       slow_cold, so the 2 pF drops off the output and settle_a and track are
       judged on the wrong load.
     - would hide a missed binding row
     - The shared ADC load (``benches/lib/adc_load.spice``) is a transmission
       gate of 0.5 um devices into 2 pF of cap_cmim. Every bench of the IP
       loads OUT with it, and tran reads track on the 2 pF.
     - ``make review``, adc_switch: at most 723 Ohm from 0.2 to 0.9 V at
       slow_cold (329 Ohm at tt, 224 Ohm at fast_hot). tran meets track at
       every corner (0.93% at worst, fast_hot).
   * - 2
     - The phase-margin budget did not close: about 50 degrees in range A once
       the second pole was counted.
     - would miss pm_a and pm_b
     - Rz and the bias resistor are rhigh like Rf. The compensation was sized
       by the loop margin with the real feedback network at fast_hot, so Rz is
       larger than the plan's zero placement and p2 and p3 form a complex
       pair (see the tia_opamp schematic notes).
     - stb at every corner, zero and full-scale input: worst 62.9 degrees
       (range A) and 67.6 degrees (range B), both at fast_hot, crossovers 58
       and 35 MHz, so the 60-degree ledger holds. ``make review``, opamp_ol:
       p2 = p3 = 247 MHz and z = 69 MHz in range A at tt, from the
       op-point model, which the deck compares with the AC phase.
   * - 3
     - A short-channel transmission gate for Cc_X has a dead band at
       slow_cold, which pulls the zero into the loop band.
     - would miss bw_a and pm_a at slow_cold
     - The switch sits on M6's gate side and uses l = 1 um devices, shorter
       than the plan's 10 um because a 10 um switch of that resistance would
       put tens of pF on M6's gate.
     - ``make review``, ccx_switch: at most 566 Ohm at slow_cold against
       Rz_X = 4.74 kOhm (ratio 0.12, limit 0.33). ac in range A meets bw_a
       at slow_cold with 20.7 MHz, the tightest row of this cut.
   * - 4
     - VCM tracks temperature only if the bias resistor and the string are one
       material.
     - would miss track, bw_a and settle_a at slow_cold
     - The beta multiplier runs in weak inversion with an rhigh Rs, and the
       string uses the same rhigh unit.
     - dc prints vcm_v in every run: 0.312 V at tt in the sign-off run;
       0.240 V at slow_cold and 0.356 V at fast_hot from ``signoff sim``
       of dc at those corners, Over the 30 mismatch samples of the
       sign-off run it spans 0.303 to 0.328 V at tt, 0.229 to 0.255 V at
       slow_cold and 0.346 to 0.374 V at fast_hot. M5's headroom at full scale is left for the
       crossings run, which is on the open list.
   * - 5
     - The plan had no CI time budget; a long start-up ramp with the ADC
       clocked could time out.
     - would miss the CI aim
     - tran is 22.4 us of simulated time with the ADC at 5 MHz, and the slow
       start-up ramp is 100 us with the ADC clock held.
     - Recorded in the notes (bench and sign-off run times): tran takes
       40 s at slow_cold, the whole sign-off run 65 s of wall time.
   * - 6
     - The first change from B to A kicks M6's gate because Cc_X holds 0 V.
     - glitch, nothing sticks
     - Cc_X's free plate is held at the M6 replica voltage while it is out.
     - tran at every corner prints the glitch on OUT and the recovery of
       the ADC samples for each change. The glitch is 0.16 to 0.57 V for a
       few tens of ns, from the switches' charge injection, and the first
       track phase after every change is already within 1% of full scale
       (recovery 150 ns, the first track end).
   * - 7
     - Make-before-break was judged at the logic threshold, not at the
       feedback gate's threshold.
     - minor at rest
     - The late enables are read back from the driven nets through two more
       inverters.
     - tran prints the summing-node excursion of each change: 13 to
       69 mV, the largest at slow_cold from B to A at full scale. The
       logic bench that checks the order of the enables is not built yet
       and is on the open list.
   * - 8
     - The settle step was not 0.4 V at every corner.
     - minor
     - settle takes Z_A of the corner from a .dc in the same deck and steps
       0.4 V over it, printing step_v.
     - settle at every corner prints step_v = 0.400 V and ts_a_ns,
       worst 51.1 ns at slow_cold. The tcltest suite checks the settling
       measurement on first-order steps of known answer.
   * - 9
     - The start-up budget equalled the row.
     - minor
     - Budget 10 us against the 20 us row.
     - startup at every corner, both ramps: worst 8.6 us at fast_hot
       (100 us ramp), inside the 10 us budget.
   * - 10
     - The noise budget used typical values at the hot corner.
     - minor
     - Each term is budgeted at fast_hot.
     - noise at every corner: worst 0.67 pA/rtHz at fast_hot. VCM's
       own noise is 12.8 nV/rtHz at fast_hot (``make review``, vcm_noise).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - 11
     - The rows that the specification binds to extracted transistors (both
       bandwidths, both margins, range A settling, the model comparison) would
       be judged only on the schematic core, and the drawn core's own
       configuration names only LVS. A core whose wiring costs 5% of
       bandwidth would pass.
     - would hide a missed binding row
     - The drawn core's configuration of kind analog must run ac, stb, settle
       and model on the whole IP with the extracted tia_opamp, held to the same
       limits. ratio and noise stay on the schematic.
     - Not built yet: on the open list as ``extracted_core_rows``.
   * - 12
     - A bias that never starts on the slow ramp passes startup, because the
       final level is taken from the end of the same run.
     - would hide a dead IP
     - The startup bench takes its level from a separate operating point that
       must draw at least 0.2 mA, and fails if either ramp ends more than
       5 mV from it. It reports the slower ramp.
     - startup passes at every corner with the operating point drawing
       0.67 to 2.41 mA. The check did fire during bring-up: an operating
       point that ngspice had reached by its transient fallback read 0 mA,
       and the bench failed instead of passing (see the notes on the
       operating point of the whole IP).
