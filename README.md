# anklet-tia

anklet-tia is a two-range transimpedance amplifier on IHP SG13G2 for the optical-sensing peripheral of a microcontroller. It takes the current of an external photodiode at IIN and gives the on-chip SAR ADC a voltage at OUT, VCM + I Rf. Range A (RANGE low) has Rf = 10 kOhm, 40 uA full scale and at least 20 MHz of bandwidth; range B (RANGE high) has Rf = 100 kOhm, 4 uA full scale and at least 5 MHz. It runs from one 1.2 V supply (1.08 V to 1.32 V) over -40 C to 85 C on sg13_lv devices.

## Block diagram

```
                         tia_fbnet
                +--- TG_A (10 units) --- Rf_A || Cf_A ---+
   IIN o---+----+                                        +----+----o OUT
           |    +--- TG_B (1 unit) ----- Rf_B || Cf_B ---+    |
      photodiode|                                             |
     (off chip) +----------(-)  tia_opamp  out ---------------+
                           (+)  Cc_B + Rz_B, Cc_X + Rz_X on sel_a
                            |
   tia_bias --vref--> tia_vcmbuf --vcm--+
      | vbp                ^
      +--------------------+----> tia_opamp, tia_vcmbuf
   RANGE o--> tia_rangectl --> sel_a sel_a_n sel_b sel_b_n --> tia_fbnet, tia_opamp
```

| Block | Source | Ports |
|---|---|---|
| tia_top | `spice/tia_top.spice`, written by hand | VDD VSS IIN OUT RANGE |
| tia_bias | `xschem/tia_bias.sch` | VDD VSS vbp vref |
| tia_vcmbuf | `xschem/tia_vcmbuf.sch` | VDD VSS vbp vref vcm fb |
| tia_opamp | `xschem/tia_opamp.sch`, typed out by `scripts/gen_tia_opamp.tcl`; drawn by `layout/tia_opamp.tcl` | VDD VSS vbp inp inn out sel_a sel_a_n |
| tia_fbnet | `xschem/tia_fbnet.sch` | VDD VSS inn out sel_a sel_a_n sel_b sel_b_n |
| tia_rangectl | `rtl/tia_rangectl.sv`, with its gate netlist `spice/tia_rangectl.spice` written by hand | VDD VSS range_select sel_a sel_a_n sel_b sel_b_n |

tia_vcmbuf has one port more than a plain follower: fb, its inverting input. tia_top ties fb to vcm, and the level below it, tia_core in the same file, brings both loops out so that the stability benches can open them.

## Results

Every figure below is from one `signoff run signoff/tia.toml` on this commit, with the kit's corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). It ends with SIGNOFF PASS. The source column says what each row simulates. *Extracted* means the core amplifier tia_opamp as Magic extracts it from its layout, with tia_bias, tia_vcmbuf, tia_fbnet and the range control's kit cells as schematic transistors; ratio and noise_b, which the specification states on schematic transistors, run on the same netlist as the other rows. The ratio row is the worst of 30 mismatch samples at each corner.

| Row | Limit | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| bw_a, range A -3 dB bandwidth (MHz) | at least 20 | extracted | 45.9 | 29.0 | 75.3 |
| bw_b, range B -3 dB bandwidth (MHz) | at least 5 | extracted | 15.7 | 9.48 | 26.9 |
| pm_a, range A loop phase margin (deg) | at least 55 | extracted | 79.9 | 89.3 | 66.7 |
| pm_b, range B loop phase margin (deg) | at least 55 | extracted | 80.1 | 89.3 | 69.0 |
| ratio, Z_B / Z_A, worst of 30 samples | 9.7 to 10.3 | extracted | 10.164 | 10.163 | 10.164 |
| noise_b, range B input noise at 1 MHz (pA/rtHz) | at most 1 | extracted | 0.51 | 0.40 | 0.66 |
| settle_a, range A 1% settling of 0.4 V (ns) | at most 70 | extracted | 27.2 | 42.0 | 24.4 |
| power (mW) | at most 2.8 at tt | extracted | 2.12 | | |
| za_typ, range A transimpedance (kOhm) | 9.7 to 10.3 at tt | extracted | 9.99 | | |
| track, plateau error on the ADC's 2 pF (% of full scale) | at most 2 | extracted | 0.84 | 0.72 | 1.01 |
| pm_buf, VCM follower loop phase margin (deg) | at least 55 | extracted | 74.6 | 78.3 | 70.8 |
| startup, time to rest, slowest of six supply ramps (us) | at most 20 | extracted | 1.26 | 2.29 | 0.37 |
| model_bw_a, model against transistors on bw_a (%) | at most 10 | model, fitted at the corner, against extracted | 3.77 | 4.25 | 2.14 |
| logic_bench, failures of the range control's bench | 0 | RTL in Icarus with the model | 0 of 26 checks | | |
| logic_unknown, outputs unknown after power-up | 0 | RTL in Icarus | 0 | | |
| flow_violations, routing and antenna | 0 | OpenROAD flow | 0 | | |
| flow_slack_slow, worst slack at the slow Liberty corner (ns) | at least 0 | OpenROAD flow, 5% derate | 0.372 | | |
| flow_slack_fast, worst slack at the fast Liberty corner (ns) | at least 0 | OpenROAD flow, 5% derate | 0.182 | | |
| bw_a_stretch (MHz), printed only | at least 30 | extracted | 45.9 | 29.0 (missed) | 75.3 |
| bw_b_stretch (MHz), printed only | at least 8 | extracted | 15.7 | 9.48 | 26.9 |

Every row of the specification is met at every corner, and the three planted faults of this configuration are caught. The range A stretch row misses at slow_cold by 3.4%. signoff prints the transistor rows as "met on the schematic" and notes that tia_bias, tia_vcmbuf, tia_fbnet and the kit cells have no layout, which is so. `make extracted`, which CI runs after the sign-off, checks that every run of ac, stb, settle and model held the extracted core. `signoff/pending` lists every open item with its reason.

Figures of the same run that no row judges: VCM 0.312 V at tt (0.237 V at slow_cold, 0.383 V at fast_hot, from dc); pm_a with the kit's analog pad (0.26 pF) added to the photodiode 76.9, 87.3 and 64.1 degrees; the worst range-change glitch on OUT, counted outside the span between the old and new levels, 62.9, 54.9 and 81.7 mV, with the ADC samples back within 1% of full scale at the first track end after each change (150 ns). The model's other errors at tt, slow_cold and fast_hot: bw_b 2.57, 2.86 and 1.59%; pm_a 2.8, 1.9 and 2.6 degrees low; settle_a 1.4, 0.3 and 8.7%.

### The drawn core

`layout/tia_opamp.tcl` draws tia_opamp in Magic from the kit's own devices: the compensation network and its switch, a common-centroid input pair (two rows of ABBA units and their complement, dummies at the row ends), the mirror with its replica beside it, guard rings tied to VSS, VDD and the pair's tail, and every port labelled on metal. It measures 134.2 um x 65.9 um, 8872 um2, with 1252 fF of wiring capacitance. `signoff run signoff/tia_opamp.toml` passes the kit's DRC deck and LVS and catches its planted fault (the pair's inputs swapped in the script); its own row, the core's open-loop gain at its real load against a 60 dB budget, misses (58.1, 57.2 and 56.9 dB at tt, slow_cold and fast_hot) and is on the open list after three recorded attempts. Our rule script measures two of the kit's rules on the same GDS (`make rules`): the farthest N+ active area lies 6.5 um from a substrate tie (LU.b, at most 20 um), and no wide-metal spacing is violated.

![tia_opamp layout](doc/tia_opamp-layout.png)

### Crossings

`signoff run signoff/crossings.toml` runs the blocks at five corners that the specification's ranges allow besides the locked three (ss at 1.08 V and 85 C, ff at 1.32 V and -40 C, ff at 1.08 V and 85 C, ss with bcs passives and ff with wcs passives), on schematic transistors, and passes. Its worst figures are pm_a 68.4 degrees and pm_a with the pad 65.7 degrees (ff, 1.08 V, 85 C), 54.3 mV of Vds - Vdsat for the core amplifier's tightest device, and a start-up of 1.73 us. The note "Crossings of the supply, temperature and process ranges" holds every crossing figure with its command.

### The model

`model/tia_amp.va` is a Verilog-A model of the whole IP between IIN and OUT, compiled with OpenVAF by `make model`: a two-pole amplifier with its left-half-plane zero whose compensation follows sel_a, a slew limit of the tail current over Cc, soft output clamps at the levels the transistors reach, Rf, Cf and the gate's Ron of each range behind smooth enables, and white and 1/f input noise. The bench `model` fits it at each corner from block runs of the extracted core and the schematic feedback network (`benches/model/`, `scripts/model_fit.tcl`), then runs it in the same ac and settle decks as the transistors. The amplifier is fitted around the loop crossover, where it sets the closed loop, because the core's higher poles are a complex pair that a real p2 and a zero can only follow over a narrow band. The note "Verilog-A model of the IP" has the equations, the fitted parameters of every corner and the comparison. The model carries the long records of `make records`, which "Long records on the model" gives with the transistor runs beside them.

### The range control

The bench `logic` runs `rtl/tia_rangectl.sv` in Icarus inside ngspice through d_cosim, with the kit's four cells cut out of its Verilog at build time and given delays from its typical Liberty, and drives the model's enables. At each of four range changes it checks that the new enable rises first, that the old one falls only after the new driven net has been read back high, that exactly one range is on at rest and that the model's output reaches the new range's level; one change holds the new enable low for 5 ns so that the wait is seen. The same bench holds range_select at each level from time zero with every net unknown and counts unknown outputs. The bench `flow` takes the range control through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`, `make flow`) at the slow and fast Liberty corners with a 5% derate, the paths from range_select bounded at 2 ns. The notes "Range control bench" and "Range control through the OpenROAD flow" give the details.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice, Magic, tclsh, OpenVAF, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, a Python with KLayout's module (`PYTHON_EXE`, for the drawn core's GDS post-step and its picture) and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything still failing is on the open list.

```
make && make tran     # netlists, then the whole-IP transient at tt with its figures
make layout           # the drawn core, build/layout/tia_opamp.gds
make rules            # LU.b and wide-metal spacing measured on the drawn core
make model logic      # the Verilog-A model, and the kit cells of the range control's bench
make flow             # the range control through the stock OpenROAD flow
make test             # tcltest suite of the measurement, fit, logic, flow and rule scripts
```

`make datasheet` runs every bench of the datasheet at every corner into `build/ds`, and `make offset`, `make area` and `make plots RUN=build/ds` take its figures and plots from there. The plots need matplotlib, which the machine lacks; we install it from PyPI into a virtual environment outside the repository (`python3 -m venv ~/.venvs/plot && ~/.venvs/plot/bin/pip install matplotlib`) and pass its python as `PLOT_PYTHON`.

`make signoff` builds the core and runs the whole sign-off of the IP (about 11 minutes on 8 cores, most of it start-up, tran and the model's fit on the extracted core), `make extracted` then reads its run folders, `make review` runs the block benches of the design review at every corner, `make records` runs the long records on the model, and `.ci/run` is what CI runs: every configuration in `signoff/`, the rule script and the tests.

## How the design works

The beta multiplier runs its NMOS pair in weak inversion over an rhigh resistor, so the unit bias current goes as UT/R, and VCM, taken from a string of the same rhigh unit, is proportional to absolute temperature and set by a ratio (0.237 V at slow_cold, 0.312 V at tt, 0.383 V at fast_hot). The pair's diode is level-shifted by a quarter-size diode and a resistor of the same unit, so both devices keep at least 5.86 kT/q of drain voltage at every corner and crossing. tia_vcmbuf buffers VCM behind a filter, with a timer that bypasses the filter for the first 18 to 72 us after power-up.

The amplifier is a PMOS pair (200u/0.6u) into an NMOS mirror whose output device is cascoded, with the cascode's gate set by a replica of its own stack, then an NMOS common-source stage M6 on a PMOS load M7. M5's and M7's gates reach vbp through rhigh and cap_cmim filters. The pair, tail, mirror, cascode, M6, M7 and the bias devices M8 and M9 keep at least 50 mV of Vds - Vdsat at rest and at full scale, at every corner (the headroom bench of `make review`: 68.8 mV at least, slow_cold) and crossing (54.3 mV at least).

The loop's damping is not constant over the corners. The bias current follows T/R, but the pair runs in moderate inversion, where its gm follows the current rather than 1/R, so gm1 Rf moves by 1.3 times and the photodiode's capacitance does not follow the cap_cmim corner. pm_a runs from 66.7 degrees at fast_hot to 89.3 at slow_cold. The compensation is sized at both ends: the margin at ff and 85 C sets Cc and Rz, and bw_a at slow_cold sets Cf_A, which the overdamped loop there can afford (the note "Loop damping over the corners").

The feedback gates sit on the summing-node side, where the voltage stays at VCM. TG_A is ten unit gates and TG_B one, so Ron_B = 10 Ron_A and the ratio (10 U + Ron_B)/(U + Ron_A) stays at 10 at every corner; the feedback resistors are one rhigh unit for Rf_A and ten of the same unit for Rf_B.

The Miller compensation switches with the range. Cc_B with its nulling resistor Rz_B is always in place, and Cc_X with Rz_X joins it in range A through a 1 um switch on M6's gate side, sized so that its resistance at slow_cold is about a quarter of Rz_X and its charge on M6's gate is small; Cc_X's free plate is held at a replica of M6's gate voltage while it is out. The range control is make-before-break: an enable turns on at once and the old one turns off only after the new one has been read back from its driven net, so the loop is never open during a change and Cc_X is in place whenever range A's feedback is.

More detail is in the datasheet (for a designer who integrates the IP), the design review (its findings and the runs that cover them) and the design notes (each design failure met, with its cause and fix), all under `doc/`.
