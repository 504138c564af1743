Design review
=============

The plan was reviewed before design work started. Each finding below had a
failing case worked by hand, and each now has a test or a run that covers it.
Results name the run that produced them; a miss is shown as a miss and is on
the open list in ``signoff/pending``.

The runs named below are these, all on the same commit:

- *sign-off*: ``signoff run signoff/tia.toml``, the whole IP with the core
  amplifier extracted from its layout and the other blocks on schematic
  transistors, at tt, slow_cold and fast_hot;
- *review*: ``make review``, the block benches at the same corners, with
  ccx_switch, opamp_ol and headroom on the schematic core;
- *crossings*: ``signoff run signoff/crossings.toml``, on schematic
  transistors at the five crossings listed in the crossings note;
- *core*: ``signoff run signoff/tia_opamp.toml``, the drawn core alone;
- *datasheet*: ``make datasheet``, single-bench runs of the whole IP at the
  same three corners, with the core extracted;
- *records*: ``make records``, long runs of the Verilog-A model at tt.

The findings on range C, the DAC and power-down name their runs in the same
way; *sign-off* there is the run of the commit that added them.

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
     - review, adc_switch: at most 723 Ohm from 0.2 to 0.9 V at slow_cold
       (329 Ohm at tt, 224 Ohm at fast_hot). sign-off: tran meets track at
       every corner (1.01% at worst, fast_hot).
   * - 2
     - The phase-margin budget did not close: about 50 degrees in range A once
       the second pole was counted.
     - would miss pm_a and pm_b
     - Rz and the bias resistor are rhigh like Rf. The compensation is sized
       by the loop margin with the real feedback network at fast_hot, so Rz is
       larger than the plan's zero placement and p2 and p3 form a complex
       pair (see the tia_opamp schematic notes).
     - sign-off, stb at every corner, zero and full-scale input: worst
       66.7 degrees (range A) and 69.0 degrees (range B), both at fast_hot,
       crossovers 78 and 37 MHz, so the 60-degree ledger holds. review,
       opamp_ol: p2 = p3 = 244 MHz and z = 44 MHz in range A at tt, GBW
       278 MHz, from the op-point model, which the deck compares with the AC
       phase.
   * - 3
     - A short-channel transmission gate for Cc_X has a dead band at
       slow_cold, which pulls the zero into the loop band.
     - would miss bw_a and pm_a at slow_cold
     - The switch sits on M6's gate side and uses l = 1 um devices, shorter
       than the plan's 10 um because a 10 um switch of that resistance would
       put tens of pF on M6's gate.
     - review, ccx_switch: at most 2943 Ohm at slow_cold against
       Rz_X = 10.8 kOhm (ratio 0.27, limit 0.33), after the resize of
       finding 18. sign-off: bw_a at slow_cold is 29.0 MHz.
   * - 4
     - VCM tracks temperature only if the bias resistor and the string are one
       material.
     - would miss track, bw_a and settle_a at slow_cold
     - The beta multiplier runs in weak inversion with an rhigh Rs, and the
       string uses the same rhigh unit.
     - sign-off, dc prints vcm_v in every run: 0.312 V at tt, 0.237 V at
       slow_cold and 0.383 V at fast_hot. Over the 30 mismatch samples it
       spans 0.308 to 0.320 V at tt, 0.234 to 0.246 V at slow_cold and
       0.379 to 0.393 V at fast_hot. review, headroom: M5 keeps at least
       238 mV of Vds - Vdsat at full scale; crossings: the least over the
       devices that the headroom row reads is 54.3 mV (ff_wcs).
   * - 5
     - The plan had no CI time budget; a long start-up ramp with the ADC
       clocked could time out.
     - would miss the CI aim
     - tran is 22.4 us of simulated time with the ADC at 5 MHz, and the slow
       start-up ramp is 100 us with the ADC clock held.
     - Recorded in the notes (bench and sign-off run times). With the
       extracted core, the model's fit and the range control's flow, the rows
       of the sign-off take 630 s, most of it in start-up's six ramps, tran
       and the model bench, and the whole CI run on a fresh clone 13 min
       19 s. With range C, the DAC and power-down, tran is 29.4 us, and
       the rows of the sign-off take 1522 s and the whole CI run
       well over 50 minutes, past the 30-minute aim (see the run-time note).
   * - 6
     - The first change from B to A kicks M6's gate because Cc_X holds 0 V.
     - glitch, nothing sticks
     - Cc_X's free plate is held at the M6 replica voltage while it is out.
     - sign-off, tran at every corner prints the glitch on OUT and the
       recovery of the ADC samples for each change. The worst glitch is
       62.9, 54.9 and 81.7 mV at tt, slow_cold and fast_hot, from the Cc_X
       switch's charge, and the first track phase after every change is
       already within 1% of full scale (recovery 150 ns, the first track
       end).
   * - 7
     - Make-before-break was judged at the logic threshold, not at the
       feedback gate's threshold.
     - minor at rest
     - The late enables are read back from the driven nets through two more
       inverters.
     - sign-off, tran prints the summing-node excursion of each change:
       7 to 75 mV, the largest at slow_cold from B to A at full scale.
       sign-off, logic: the RTL with kit cell delays, in Icarus beside the
       model, makes 26 checks over four range changes (the new enable first,
       the old one only after the read-back of the new driven net, one range
       at rest, the output at the new level) with 0 failures. The planted
       fault that reads range B's late enable ahead of its driver gives 3
       failures and is caught.
   * - 8
     - The settle step was not 0.4 V at every corner.
     - minor
     - settle takes Z_A of the corner from a .dc in the same deck and steps
       0.4 V over it, printing step_v.
     - sign-off, settle at every corner prints step_v = 0.400 V and ts_a_ns,
       worst 42.0 ns at slow_cold. The tcltest suite checks the settling
       measurement on first-order steps of known answer.
   * - 9
     - The start-up budget equalled the row.
     - minor
     - Budget 10 us against the 20 us row.
     - sign-off, startup at every corner over six ramps (finding 17):
       worst 2.29 us at slow_cold (1 us ramp); crossings: worst 1.73 us.
       Both inside the 10 us budget.
   * - 10
     - The noise budget used typical values at the hot corner.
     - minor
     - Each term is budgeted at fast_hot.
     - sign-off, noise at every corner: worst 0.66 pA/rtHz at fast_hot.
       VCM's own noise is 12.4 nV/rtHz at fast_hot (review, vcm_noise).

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
     - tia_opamp has its layout key in the sign-off of the whole IP, so ac,
       stb, settle and every other bench of the IP simulate the extracted
       core against the specification's limits; ratio and noise run on the
       same netlist. The drawn core's own configuration holds DRC, LVS and a
       row on the core alone.
     - sign-off: every row met at every corner on the extracted core (bw_a
       29.0 MHz at slow_cold, pm_a 66.7 degrees at fast_hot). signoff prints
       these rows "on the schematic" while the other blocks are schematic;
       signoff's note says that the other blocks have no layout, and
       ``make extracted`` in CI checks that each run of ac, stb, settle and
       model held the extracted core. core: DRC and LVS pass. sign-off,
       model: the model fitted at each corner is 3.77, 4.25 and 2.14% off
       the extracted transistors' bw_a at tt, slow_cold and fast_hot.
   * - 12
     - A bias that never starts on the slow ramp passes startup, because the
       final level is taken from the end of the same run.
     - would hide a dead IP
     - The startup bench takes its level from a separate operating point that
       must draw at least 0.2 mA, and fails if any ramp ends more than
       5 mV from it. It reports the slowest ramp.
     - sign-off: startup passes at every corner with the operating point
       drawing 0.90 to 3.34 mA; the bench now reports the slowest of six
       ramps. The check did fire during bring-up: an operating
       point that ngspice had reached by its transient fallback read 0 mA,
       and the bench failed instead of passing (see the notes on the
       operating point of the whole IP).

Findings on the first cut
-------------------------

The first cut, on schematic transistors, was reviewed before the core was
drawn. Each finding below was mended or answered on the schematic, and the
figures are from the runs named at the top.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - 13
     - At fast_hot the first-stage mirror and its cascode sat about 40 mV
       inside triode (M6's gate carried both), and the open-loop gain fell
       to 55.0 dB.
     - margin, grows with extraction and mismatch
     - The diode side's cascode M3c was removed and M3 is a plain diode; the
       mirror (90u/0.75u) and the cascode M4c run in weak inversion, M4c's
       gate comes from a replica of its own stack fed by M8, and M6
       (72u/0.3u) takes its gate voltage from its threshold (see the notes
       on the stack headroom and the cascode bias). The headroom bench
       prints Vds - Vdsat of the pair, tail, mirror, cascode, M6, M7 and the
       multiplier's devices at rest and at full scale.
     - review, headroom: the least over the core is 77.1, 68.8 and 77.7 mV at
       tt, slow_cold and fast_hot (M4 at fast_hot 77.7 mV, M4c 98.0 mV);
       crossings: at least 54.3 mV (ff_wcs), a row there. The open-loop gain
       stays under its 60 dB budget (core: 58.1, 57.2 and 56.9 dB on the
       extracted core), on the open list after three recorded attempts;
       the ratio and track rows it serves are met.
   * - 14
     - The multiplier's 6x device MN2 ran with 1.8 kT/q of Vds at fast_hot.
     - margin, every current and VCM rest on it
     - MN1's gate is level-shifted below its drain by a quarter-size diode
       and six rhigh units, so MN1 and MN2 get about 4.6 kT/q more drain room
       at every corner (see the note on the pair's headroom).
     - review, headroom: MN1 and MN2 have 10.8 and 10.1 kT/q at tt, 16.8 and
       15.6 at slow_cold, 7.5 and 7.1 at fast_hot; crossings: at least 5.86
       (MN2 at ff_wcs), rows there.
   * - 15
     - The damping claim was contradicted by the runs: pm_a 62.9 to
       88.5 degrees.
     - a false claim
     - Not made true. The bias follows T/R, but the pair runs in moderate
       inversion, so gm1 Rf moves by 1.3 times; a constant-gm bias for the
       tail would break the tail's headroom at fast_hot and need its own
       start-up, so none was added. The README states the measured spread and
       its cause (see the note on the damping spread).
     - sign-off: pm_a 66.7 to 89.3 degrees, pm_b 69.0 to 89.3 degrees;
       crossings: pm_a at least 68.4 degrees. sign-off, model: the model is
       fitted again at each corner and nothing is carried between them. Its
       range A amplifier has GBW 244, 171 and 339 MHz and its feedback
       Rf_A 9.93, 14.4 and 6.52 kOhm at tt, slow_cold and fast_hot, and its
       pm_a is 77.0, 87.4 and 64.1 degrees against the transistors' 79.9,
       89.3 and 66.7.
   * - 16
     - bw_a at slow_cold had 3.7% of margin, set by Rf_A Cf_A.
     - would miss a binding row once extracted
     - M6 shortened and run at 1.4 times the current (0.47 mW more), the Cc_X
       switch cut to its budget, then Cf_A, Cc_X and Rz_X re-centred (see the
       note on range A's margin).
     - sign-off, on the extracted core: bw_a 29.0 MHz at slow_cold, pm_a at
       least 66.7 degrees at every corner; crossings: pm_a at least
       68.4 degrees. The stretch row (30 MHz) misses at slow_cold by 3.4%.
   * - 17
     - The start-up bench missed the worst ramp (16.8 us for a 50 us ramp at
       ss, 1.08 V, 85 C), and vref moved with the supply.
     - the recorded 10 us budget was unsupported
     - The bench runs six ramps (1, 10, 30, 50, 100 and 300 us) with the ADC
       clock held and reports the slowest. MP3 is cascoded and MP1 to MP3
       are 2 um long, and tia_vcmbuf's bypass timer keeps the filter bypassed
       until the supply is near its final level (see the notes on the ramps,
       the supply sensitivity and the bypass timer).
     - sign-off: at most 2.29 us (slow_cold); crossings: at most 1.73 us.
       review, bias_start: vref moves 1.37, 1.72 and 1.20% from 1.08 V to
       1.32 V at tt, slow_cold and fast_hot, against 2.54, 3.24 and 4.87%
       before.
   * - 18
     - The Cc_X switch was larger than its budget (Ron 0.12 of Rz_X) and
       kicked OUT by 0.16 to 0.57 V at each range change.
     - glitch, nothing sticks
     - The switch is now 8u and 4u at l = 1 um, near its resistance budget at
       slow_cold (see the note on the Cc_X switch). tran reads the glitch as
       what leaves the span between the old and new levels.
     - review, ccx_switch: Ron 0.27 of Rz_X at slow_cold. tran, read the new
       way on the schematic: the worst glitch went from 468, 252 and 565 mV
       (first-cut switch) to 111, 60 and 135 mV at tt, slow_cold and
       fast_hot; sign-off, on the extracted core: 62.9, 54.9 and 81.7 mV.
   * - 19
     - The kit's analog pad adds about 0.26 pF to the photodiode, which takes
       pm_a toward its limit.
     - margin in real use
     - stb adds 0.26 pF (the pad cell's clamps and diodes, see the note on
       the pad capacitance) beside the photodiode for two more range A cases
       and prints the worse margin.
     - sign-off: pm_a with the pad 76.9, 87.3 and 64.1 degrees at tt,
       slow_cold and fast_hot; crossings: at least 65.7 degrees
       (fast_hot_low), a row there.

Lesser findings on the first cut:

- stb.sp read ``$level > 0`` as output redirection; it now uses ``gt``.
- The power bench stops with an error if the IP draws less than 0.2 mA, so a
  bias that is off can't pass as low power.
- Range B noise at 100 kHz is 1.08 pA/rtHz at fast_hot (sign-off, noise),
  from the bias's flicker noise through VCM; it is printed and not judged, as
  the specification states noise at 1 MHz.
- vcm_noise now runs on tia_bias itself. ccx_switch still biases the core from
  a T/R stand-in, since it reads the switch's resistance at M6's gate voltage
  alone; the whole-IP benches carry the real bias.
- The README and the Makefile give the same sign-off time.
- The tia_opamp schematic's comments give the design's own reasons.
- Range A's input noise at 1 kHz is 82 pA/rtHz at tt and 123 pA/rtHz at
  fast_hot (datasheet, noise_spectrum), flicker noise of the bias through
  VCM. No row judges it, and the datasheet gives the spectrum.
- Range B's supply rejection falls to -7.5 dB at 10 MHz at tt (datasheet,
  supply), near its bandwidth. The datasheet asks for a filtered supply.
- Three times full scale in range B pulls IIN 0.62 V below VCM at slow_cold,
  0.38 V below ground (datasheet, overload). The loop recovers in 334 ns; the
  junctions on IIN are forward biased meanwhile, which the datasheet states.
- The Verilog-A model carries no charge of the Cc_X switch, so it shows
  0.06 and 0.34 mV of glitch at rest against 61 and 63 mV on transistors
  (records, ranges). Its bandwidth is 2 to 5% high at every corner
  (sign-off, model).

Findings on the plan for range C, the DAC and power-down
--------------------------------------------------------

The plan for range C, the dark-current DAC and power-down was reviewed before
any of it was built, by working cases by hand against the kit's resistor
model. Its rows are the project's own, in ``signoff/tia.toml`` beside the
locked ones, and every locked row runs with the DAC at zero and EN high.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - 20
     - Range C's bandwidth is set by its string's own capacitance (0.72 pF
       spread along 1 MOhm), which acts as about -C/6 of feedback
       capacitance. A plate under the string driven from OUT would leave
       0.40 MHz at slow_cold, and one folded device would lump the
       capacitance at its ends and hide the line.
     - would miss bw_c, or hide a miss
     - Rf_C is a hundred separate units, netlisted unit by unit, with no
       plate under them. Cf_C is 11 um square, inside the window that the
       string leaves (see the note on range C's feedback network).
     - sign-off: bw_c 1.79, 1.12 and
       2.97 MHz at tt, slow_cold and fast_hot, pm_c at least
       95.4 degrees, settle_c at most 1530 ns; crossings: rows
       for the same three. The string alone is run in the model bench's
       feedback deck, whose fit of the string's capacitance is in the
       model's note. The stretch row (2 MHz) misses at tt and slow_cold.
   * - 21
     - A mirror passes its reference's relative noise at any ratio, and vref
       carries about 3.5e-7 /rtHz at 1 MHz, which would use half the DAC's
       noise limit before its own cells.
     - would miss dac_noise, or hide a miss with a quiet bias
     - The DAC takes its own reference branch from vbp and a gate line
       filtered by 1 MOhm of rhigh into its units' gate capacitance and
       6 pF, shorted by byp during wake. The units run in strong inversion
       (w=0.2u, l=80u). dac_noise runs with tia_bias on transistors.
     - sign-off: dac_noise 0.70, 0.75 and
       0.66, of which the reference takes 0.26, 0.24 and
       0.29 (dac_noise bench). The stretch row (0.5) misses at every corner;
       the DAC note gives the analysis.
   * - 22
     - Iu moves 0.525 to 1.875 of its tt value, so dac_fs and dac_lsb leave
       about 7% for every error that does not follow UT/Rs.
     - margin
     - Every cell, the reference diode included, is one unit device, and a
       bit is 2^k of them. The copy chain from vbp ran 8% above its nominal
       ratio, so the reference diode has 35 units, which centres the step
       between the two limits. The runs show Iu from 0.51 to 1.91 of tt.
     - sign-off: dac_fs 627.3, 328.5 and
       1143 nA, dac_lsb 10.06, 5.308
       and 18.18 nA, dac_dnl 0.28 LSB, worst of 30
       samples. Under mismatch at tt the largest step spreads to 12.8 nA, so
       a real part at fast_hot could step above 20 nA; the step row is
       judged without mismatch.
   * - 23
     - TG_C's resistance in series with Cf_C puts a pole at 40 to 124 MHz,
       against crossovers of 35 to 46 MHz, and costs pm_c 13 to 33 degrees.
     - margin
     - One unit gate on sel_c at the summing node, Cf_C from its far side to
       OUT, and nine unit gates that are always on before the string, so DC
       sees ten gates as range B's ratio needs while Cf_C sees one.
     - sign-off: pm_c 101, 104 and
       95.4 degrees, ratio_cb from 10.091 (tt) to
       10.073 (fast_hot), worst of 30 samples; crossings: pm_c
       at least 94.7 degrees.

Findings while building range C, the DAC and power-down
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - 24
     - A single NMOS from IIN to VSS for power-down leaked enough when hot
       for its noise to lead range C's input noise (0.290 pA/rtHz at
       fast_hot against 0.25), and its leakage took track to 3.40% at
       fast_hot in range B.
     - missed noise_c and track
     - Two devices in series, their middle held at VCM while the IP runs
       (see the note on the power-down switch's leakage noise).
     - sign-off: noise_c 0.162 and 0.227 pA/rtHz at tt and fast_hot (at
       slow_cold the operating point that .noise needs fails on the extracted
       core, on the open list; 0.119 pA/rtHz on the schematic core), track at
       most 1.01%, pd_iin -16.9, -14.1 and -19.7 mV.
   * - 25
     - With the ADC clocked, the sampling switch kicks OUT by 5 to 6 mV at
       every track edge, so a wake read on OUT itself never settles within
       5 mV.
     - the figure measured another thing
     - wake is read on the 2 pF at the end of each track phase, as track
       is. It now has a bench of its own that fails when the samples have
       not stayed in the band for the last 2 us of its run (see the note on
       the wake).
     - sign-off (CI run of 27a7a65): wake 2.30, 4.70 and 1.30 us, with the
       hold of finding 28; the planted fault of the bypass timer's reset is
       caught by vcm_bypass.
   * - 26
     - The whole IP's operating point failed at ss with bcs passives, 1.08 V
       and -40 C after the control grew to three ranges.
     - a crossing could not run
     - The control's outputs start range A and awake by nodesets (see the
       note on the operating point at ss with bcs passives).
     - crossings: every bench solved at ss_bcs until the ready timer went
       in. Now ``make crossings`` finds the operating points of ac's range C
       at full scale, stb, buf_stb, pd and headroom failing there; CI keeps
       bw_a and pd_iin at ss_bcs, both on the open list (finding 31).
   * - 27
     - The DAC's gate line was still settling 28 us after power-up at
       slow_cold, so a code step early after power-up or a wake fell short
       of its level (11% of range C's full scale after 1.55 us).
     - a slow DAC after power-up or a wake
     - Not mended. A speed-up that drove the line from a buffer for a few
       microseconds after power-up and wake settled it in 11 us at tt but left
       slow_cold 2.5 LSB off, and it broke the whole IP's operating point at
       ss with bcs passives, so it was taken out again (see the note on the
       gate line's settling). The item is on the open list.
     - dac_wake (``signoff sim signoff/tia.toml dac_wake --schematic``): the
       full-code current is 11.8, 55.4 and 2.29 LSB off 29 us after power-up
       at tt, slow_cold and fast_hot, and 0.96, 4.16 and 0.08 LSB off 40 us
       after a wake. changes (the datasheet's range-change bench, formerly
       part of tran): a step from code 0 to 8 in range C at 23.55 us is 6.9,
       11.1 and 2.3% of full scale short (tt, slow_cold, fast_hot) of its
       level 1.55 us later, in the sign-off of the commit that added it.

The DAC departs from the plan in one more way. An off bit is steered into a
dump diode instead of being switched off, so every unit stays saturated and
the gate line's charge does not change with the code. Code zero therefore
draws its current into VSS (about 0.6 uA at tt) and none into IIN, where the
dac bench reads -0.03 nA, the sign-off's 10 GOhm node shunt at VCM.

Lesser findings while building range C, the DAC and power-down:

- On a fresh clone, ``make && make tran`` stopped because tran needs the drawn
  core's GDS and the target built only the netlists. Every make target that
  simulates now builds the netlists and the drawn core first.
- The headroom bench printed Vds - Vdsat of the multiplier's diode MN7 and its
  copy MN8 as -47 and -39 mV at fast_hot, which a diode in weak inversion
  always shows. They are now read as Vds in kT/q beside MN1, MN2 and MN5
  (review, headroom: MN7 and MN8 have 5.99 and 6.15 kT/q at tt, 12.0 and 11.8 at slow_cold, 2.72 and 2.99 at fast_hot).
- The model's feedback run held its copies of the network at VCM itself,
  which the follower holds only to a few ohms, so every gate's Ron came out
  high and range C's model bandwidth 6.8% low. It now holds them from a quiet
  copy of VCM (see the model's note).
- Range C rests about 6 mV above VCM plus the photodiode shunt's current
  times Rf_C on transistors (37.1 mV against 30.9 mV on the model at tt), so
  about 6 nA more leaves IIN than the blocks account for. Its source was not
  found; the offset is printed (dc, offset_c_mv) and cancelled by the DAC.
- fbnet_ron gives Rf_C / Rf_B of 9.85 to 9.93 with the output driven 0.1 V to
  0.3 V above VCM, where the dc bench gives Z_C / Z_B near 10.05 for the
  whole IP. The 1.5% between them was not traced; ratio_cb judges the whole
  IP.
- tia_dac's bypass MBY, an NMOS on byp across the gate line's filter
  resistor, hardly conducts at the line's voltage (about VDD - 0.6 V), so the
  bypass does little during wake (see finding 27).

Findings on the built range C, DAC and power-down
-------------------------------------------------

A review of the landed netlists, logic, benches and notes, with single bench
runs at the three corners, gave the findings below. The runs named here are
on the commit that mends finding 28 and cuts the sign-off's time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and result
   * - 28
     - EN's rise opened the switches on IIN and OUT before the bias ran, so a
       photodiode lit at 40 uA in range A drove IIN to -0.35 V at tt and
       -0.42 V at slow_cold, and OUT below ground. The pd bench turned the
       light off before EN rose and read IIN only while EN was low.
     - substrate injection at every lit wake
     - tia_bias gives a ready level from a timer that starts when its bias
       conducts, and tia_ctl's new shunt output keeps both switches closed
       after EN's rise until ready (see the notes on the lit wake and on the
       ready timer's operating point). The pd bench keeps the light on
       across EN's fall and rise in ranges A and C and reads IIN and OUT
       over the whole run; pd_out is a new row, and so is vcm_bypass, the
       filter bypass after a wake.
     - sign-off (CI run of 27a7a65): pd_iin -16.9, -14.1 and -19.7 mV,
       pd_out -3.25, -2.56 and -3.59 mV at tt, slow_cold and fast_hot, with
       the switches released 2.20, 4.55 and 1.22 us after EN's rise; wake
       2.30, 4.70 and 1.30 us. The planted fault with a tenth of the timer's
       capacitor gives -149 mV at tt and -323 mV at slow_cold and is caught
       by pd_iin.
   * - 29
     - The DAC's step and full scale are judged without mismatch; 30 samples
       put about half of the steps above 20 nA at fast_hot.
     - would miss dac_lsb in production
     - Not mended here; it belongs to the DAC's rework, with its settling
       after a wake (finding 30).
     - none yet; on the open list with the DAC's settling
   * - 30
     - The DAC's gate line does not settle within the wake.
     - the DAC is unusable for tens of microseconds after a wake
     - Not mended here; next in line.
     - dac_wake, on the open list
   * - 31
     - The whole IP's operating point needs KLU and long iteration limits,
       and range C's noise at slow_cold was not measured.
     - a hidden convergence trap
     - Not mended here. The ready timer first made it worse at slow_cold and
       at ss_bcs and was reworked so that it reads ready in DC and settles
       in the stepping with pd (note on the ready timer's operating point);
       the node that makes the whole IP's operating point marginal was not
       found.
     - sign-off: noise_c at slow_cold solved in one run and fails in the
       CI run of 27a7a65; crossings: at ss_bcs the operating points of ac's
       range C at full scale, stb, buf_stb, pd and headroom fail (``make
       crossings``). noise_c and the two rows that CI keeps at ss_bcs are on
       the open list
   * - 32
     - The sign-off had grown past 50 minutes, most of it pd, the model
       bench and the bypass timer's fault, which reran pd at every corner.
     - CI past its 30-minute aim
     - pd runs without the ADC's clock and the wake has a bench of its own
       that stops once it is decided; the model bench compares range A's
       bandwidth only, the rest going to ``make model-compare``; the bypass
       timer's fault is aimed at vcm_bypass in pd; start-up runs 22 us past
       each ramp; dc solves one operating point fewer a sample; the
       sign-off's crossings keep the cases where a block failed, and
       ``make crossings`` runs every row there (see the run-time note).
     - ``.ci/run`` on a clean clone: 25 min 2 s for 27a7a65 (run-time
       note)
