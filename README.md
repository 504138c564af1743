# anklet-tia

anklet-tia is a three-range transimpedance amplifier on IHP SG13G2 for the optical-sensing peripheral of a microcontroller. It takes the current of an external photodiode at IIN and gives the on-chip SAR ADC a voltage at OUT, VCM + I Rf. Range A has Rf = 10 kOhm, 40 uA full scale and at least 20 MHz of bandwidth; range B has Rf = 100 kOhm, 4 uA full scale and at least 5 MHz; range C has Rf = 1 MOhm, 0.4 uA full scale and at least 1 MHz for weak light. A 6-bit current DAC cancels the photodiode's dark current at IIN, and EN powers the whole IP down. It runs from one 1.2 V supply (1.08 V to 1.32 V) over -40 C to 85 C on sg13_lv devices.

## Block diagram

```
                              tia_fbnet
                +--- TG_A (10 units) --- Rf_A || Cf_A ------------+
   IIN o---+----+--- TG_B (1 unit) ----- Rf_B || Cf_B ------------+----+----o OUT
           |    +--- TG_C (1 unit) --+-- Cf_C --------------------+    |    |
      photodiode|                    +-- 9 gates -- Rf_C (100 U) --+    |  pd switch
     (off chip) |                                                       |   to VSS
           +----+----------(-)  tia_opamp  out -------------------------+
           |    |          (+)  Cc_B + Rz_B, Cc_X + Rz_X on sel_a
       pd switch|           |
        to VSS  +-- tia_dac (6 bits) <-- vbp, byp
                            |
   tia_bias --vref--> tia_vcmbuf --vcm--+
      | vbp  | ready_n     ^  byp
      +------|-------------+----> tia_opamp, tia_vcmbuf, tia_dac
             v
   RANGE1 RANGE0 DARK5..0 EN o--> tia_ctl --> sel_a/b/c and complements, d5..0 and complements,
                                              pd, pd_n, shunt (the two pd switches), shunt_n
```

| Block | Source | Ports |
|---|---|---|
| tia_top | `spice/tia_top.spice`, written by hand | VDD VSS IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN |
| tia_bias | `xschem/tia_bias.sch` | VDD VSS vbp vref pd pd_n ready_n |
| tia_vcmbuf | `xschem/tia_vcmbuf.sch` | VDD VSS vbp vref vcm fb pd byp |
| tia_opamp | `xschem/tia_opamp.sch`, typed out by `scripts/gen_tia_opamp.tcl`; drawn by `layout/tia_opamp.tcl` | VDD VSS vbp inp inn out sel_a sel_a_n |
| tia_fbnet | `xschem/tia_fbnet.sch` | VDD VSS inn out sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n |
| tia_dac | `xschem/tia_dac.sch`, typed out by `scripts/dac_schematic.tcl` | VDD VSS vbp iout d5..d0 d5_n..d0_n pd byp |
| tia_ctl | `rtl/tia_ctl.sv`, with its gate netlist `spice/tia_ctl.spice` typed out from Yosys's synthesis by `scripts/ctl_spice.tcl` | VDD VSS range1 range0 dark5..dark0 en ready_n sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n d5..d0 d5_n..d0_n pd pd_n shunt shunt_n |

tia_vcmbuf has one port more than a plain follower: fb, its inverting input. tia_top ties fb to vcm, and the level below it, tia_core in the same file, brings both loops out so that the stability benches can open them. tia_top also holds the two power-down switches on IIN and OUT, which follow tia_ctl's shunt.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, from 1.08 V to 1.32 V |
| IIN | analog input | photodiode cathode, held at VCM while the IP runs and at VSS in power-down |
| OUT | analog output | VCM + I Rf into the ADC's sampling switch and 2 pF; VSS in power-down |
| RANGE1, RANGE0 | digital input | 00 range A, 01 range B, 10 and 11 range C |
| DARK5 to DARK0 | digital input | binary code of the dark-current DAC, about 9.8 nA a step at tt, into IIN |
| EN | digital input | high runs the IP, low powers it down |

The digital inputs are static CMOS levels of VDD. Every bench drives them through 1 kOhm with 1 ns edges.

## Results

Every figure below is from one `signoff run signoff/tia.toml` in the CI run of 27a7a65 on a clean clone, whose circuits, benches and configurations this commit keeps; the run-time note names the run. It uses the kit's corners tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). The source column says what each row simulates. *Extracted* means the whole IP with the core amplifier tia_opamp as Magic extracts it from its layout, and tia_bias, tia_vcmbuf, tia_fbnet, tia_dac and the control's kit cells as schematic transistors; ratio, ratio_cb, noise_b and noise_c run on the same netlist as the other rows. *Block* means tia_dac with tia_bias and tia_vcmbuf on schematic transistors. The locked rows run with the DAC at zero and EN high. The ratio rows are the worst of 30 mismatch samples at each corner, and dac_dnl the worst of 30 at tt.

| Row | Limit | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| bw_a, range A -3 dB bandwidth (MHz) | at least 20 | extracted | 46.0 | 29.0 | 75.3 |
| bw_b, range B -3 dB bandwidth (MHz) | at least 5 | extracted | 15.7 | 9.49 | 26.9 |
| pm_a, range A loop phase margin (deg) | at least 55 | extracted | 79.4 | 89.0 | 66.2 |
| pm_b, range B loop phase margin (deg) | at least 55 | extracted | 79.7 | 88.9 | 68.6 |
| ratio, Z_B / Z_A, worst of 30 samples | 9.7 to 10.3 | extracted | 10.145 | 10.144 | 10.145 |
| noise_b, range B input noise at 1 MHz (pA/rtHz) | at most 1 | extracted | 0.51 | 0.40 | 0.66 |
| settle_a, range A 1% settling of 0.4 V (ns) | at most 70 | extracted | 27.2 | 42.1 | 24.6 |
| power (mW) | at most 2.8 at tt | extracted | 2.12 | | |
| za_typ, range A transimpedance (kOhm) | 9.7 to 10.3 at tt | extracted | 9.99 | | |
| track, plateau error on the ADC's 2 pF (% of full scale) | at most 2 | extracted | 0.944 | 0.933 | 1.01 |
| pm_buf, VCM follower loop phase margin (deg) | at least 55 | extracted | 74.6 | 78.4 | 70.9 |
| startup, time to rest, slowest of six supply ramps (us) | at most 20 | extracted | 2.10 | 4.63 | 0.62 |
| model_bw_a, model against transistors on bw_a (%) | at most 10 | model, fitted at the corner, against extracted | 0.892 | 0.888 | 0.0673 |
| logic_bench, failures of the control's bench | 0 | RTL in Icarus with the model | 0 of 177 checks | | |
| logic_unknown, outputs unknown after power-up | 0 | RTL in Icarus | 0 | | |
| flow_violations, routing and antenna | 0 | OpenROAD flow | 0 | | |
| flow_slack_slow, worst slack at the slow Liberty corner (ns) | at least 0 | OpenROAD flow, 5% derate | 0.130 | | |
| flow_slack_fast, worst slack at the fast Liberty corner (ns) | at least 0 | OpenROAD flow, 5% derate | 0.126 | | |
| bw_c, range C -3 dB bandwidth (MHz) | at least 1 | extracted | 1.79 | 1.12 | 2.97 |
| pm_c, range C loop phase margin (deg) | at least 55 | extracted | 101 | 104 | 95.4 |
| ratio_cb, Z_C / Z_B, worst of 30 samples | 9.7 to 10.3 | extracted | 10.091 | 10.113 | 10.074 |
| noise_c, range C input noise at 100 kHz, DAC at zero (pA/rtHz) | at most 0.25 | extracted | 0.162 | not measured (open) | 0.227 |
| settle_c, range C 1% settling of 0.4 V (ns) | at most 2000 | extracted | 1046 | 1530 | 667.8 |
| dac_fs, DAC full-scale current (nA) | at least 300 | block | 627.3 | 328.5 | 1143 |
| dac_lsb, largest DAC step (nA) | at most 20 | block | 10.06 | 5.309 | 18.18 |
| dac_dnl, worst DNL, 30 samples (LSB) | at most 0.5 at tt | block | 0.260 | | |
| dac_noise, DAC noise at full code and 100 kHz over its shot noise | at most 1.0 | block | 0.701 | 0.750 | 0.661 |
| pd_current, supply current with EN low (uA) | at most 1 at tt | extracted | 0.597 | | |
| wake, EN rising after a long power-down to the ADC's samples within 5 mV (us) | at most 20 | extracted | 2.30 | 4.70 | 1.30 |
| pd_iin, lowest IIN, light on across EN's fall and rise in ranges A and C (mV) | at least -50 | extracted | -16.9 | -14.1 | -19.7 |
| pd_out, lowest OUT over the same runs (mV) | at least -50 | extracted | -3.25 | -2.56 | -3.59 |
| vcm_bypass, VCM filter bypassed after EN's rise (us) | at least 5 | extracted | 9.50 | 9.50 | 9.50 |
| bw_a_stretch (MHz), printed only | at least 30 | extracted | 46.0 | 29.0 | 75.3 |
| bw_b_stretch (MHz), printed only | at least 8 | extracted | 15.7 | 9.49 | 26.9 |
| bw_c_stretch (MHz), printed only | at least 2 | extracted | 1.79 | 1.12 | 2.97 |
| dac_noise_stretch, printed only | at most 0.5 | block | 0.701 | 0.750 | 0.661 |

Every row of the specification is met at every corner, and so is every row of our own except range C's noise at slow_cold, where ngspice's default solver, which .noise needs, finds no operating point of the whole IP on the extracted core; in one earlier sign-off run with the ready timer's first wiring it solved and gave 0.119 pA/rtHz. It is on the open list, so the configuration ends SIGNOFF OPEN. vcm_bypass reads 9.50 us because byp is still high at the end of the pd bench's run, so it is a lower bound. The stretch rows bw_a_stretch (29.0 MHz at slow_cold), bw_c_stretch (1.79 and 1.12 MHz at tt and slow_cold) and dac_noise_stretch (0.66 to 0.75) miss and gate nothing. The six planted faults of this configuration are caught. signoff prints the transistor rows as "met on the schematic" and notes that tia_bias, tia_vcmbuf, tia_fbnet, tia_dac and the kit cells have no layout, which is so. `make extracted`, which CI runs after the sign-off, checks that every run of ac, stb, settle and model held the extracted core. `signoff/pending` lists every open item with its reason.

Figures of the same run that no row judges: VCM 0.310 V at tt (0.237 and 0.381 V at slow_cold and fast_hot, dc, first mismatch sample); pm_a with the kit's analog pad (0.26 pF) added to the photodiode 76.5, 86.9 and 63.6 degrees; range C's offset before the DAC cancels it, 37.0, 41.7 and 29.3 mV (dc, first mismatch sample), mostly the photodiode shunt's VCM / 10 MOhm; the supply current with EN low 0.32 uA at slow_cold and 3.41 uA at fast_hot, against 0.60 uA at tt; the hold of IIN and OUT after EN's rise until the bias is ready, 2.20, 4.55 and 1.22 us (pd). The model's errors on the other figures and the range changes are no longer part of the sign-off; `make model-compare` and the datasheet bench changes give them (see the model's note and the datasheet).

### The drawn core

`layout/tia_opamp.tcl` draws tia_opamp in Magic from the kit's own devices: the compensation network and its switch, a common-centroid input pair (two rows of ABBA units and their complement, dummies at the row ends), the mirror with its replica beside it, guard rings tied to VSS, VDD and the pair's tail, and every port labelled on metal. It measures 134.2 um x 65.9 um, 8872 um2, with 1252 fF of wiring capacitance. `signoff run signoff/tia_opamp.toml` passes the kit's DRC deck and LVS and catches its planted fault (the pair's inputs swapped in the script); its own row, the core's open-loop gain at its real load against a 60 dB budget, misses (58.1, 57.2 and 56.9 dB at tt, slow_cold and fast_hot) and is on the open list after three recorded attempts. Our rule script measures two of the kit's rules on the same GDS (`make rules`): the farthest N+ active area lies 6.5 um from a substrate tie (LU.b, at most 20 um), and no wide-metal spacing is violated. tia_opamp did not change for range C or power-down, because its current sources all hang from vbp. The other blocks are not drawn yet.

![tia_opamp layout](doc/tia_opamp-layout.png)

### Crossings

`signoff run signoff/crossings.toml` runs the blocks on schematic transistors at five corners that the specification's ranges allow besides the locked three (ss at 1.08 V and 85 C, ff at 1.32 V and -40 C, ff at 1.08 V and 85 C, ss with bcs passives and ff with wcs passives), and CI keeps there only the cases where a block stopped working when the crossings were first run. In the same CI run the core amplifier's tightest device keeps 54.3 mV of Vds - Vdsat (ff with wcs passives), the multiplier's pair 6.50 and 5.87 kT/q of Vds (same), and the slowest start-up takes 2.28 us (ss, 1.08 V, 85 C). At ss with bcs passives the operating points of range C at full scale in the ac deck and of the pd deck fail in every stepping since the ready timer went in, so those two rows are on the open list and the configuration ends SIGNOFF OPEN. `make crossings` runs every row at every crossing from `crossings/all.toml` outside CI: every row holds at the other four crossings, and at ss with bcs passives stb, buf_stb, pd and the headroom bench fail their operating points too, while settle, the DAC, start-up and the wake solve (SIGNOFF FAIL there, recorded in the crossings note). The note "Crossings of the supply, temperature and process ranges" holds the figures of both, with their commands.

### The model

`model/tia_amp.va` is a Verilog-A model of the whole IP between IIN and OUT, compiled with OpenVAF by `make model`. It holds a two-pole amplifier with its left-half-plane zero whose compensation follows sel_a, a slew limit of the tail current over Cc, soft output clamps at the levels the transistors reach, range A's Rf, Cf and gate lumped, the strings of ranges B and C as ten RC sections each with their capacitance to substrate spread along them, the enables behind smooth gates, the dark-current DAC as a step times the code on d5..d0, power-down, and white and 1/f input noise. Its ports are vdd, vss, iin, out, sel_a, sel_b, sel_c, pd and d5 to d0, and `benches/model/tia_top_model.spice` puts tia_ctl's gates in front of it with tia_top's own pins. The bench `model` fits it at each corner from block runs of the extracted core, the schematic feedback network and the DAC (`benches/model/`, `scripts/model_fit.tcl`), then runs it and the transistors in the same ac deck for range A, which is its row. `make model-compare` runs the rest of the comparison at each corner, ranges B and C, range A's margin and the settling, outside the sign-off. The amplifier is fitted around the loop crossover, where it sets the closed loop, because the core's higher poles are a complex pair that a real p2 and a zero can only follow over a narrow band. The power-down switch's resistance, the supply current in power-down and the wake's time constant are estimates, not fits, and the model's DAC has no settling of its own. The note "Verilog-A model of the IP" has the equations, the fitted parameters of every corner and the comparison. The model carries the long records of `make records`, which "Long records on the model" gives with the transistor runs beside them.

### The control logic

tia_ctl (`rtl/tia_ctl.sv`) decodes RANGE1 and RANGE0 into three make-before-break enables, buffers DARK to the DAC's bits and EN to pd, and holds every range and bit off while EN is low. shunt, which closes the switches on IIN and OUT, rises with pd but falls only once EN is high and the bias's ready_n has fallen. Its gate netlist `spice/tia_ctl.spice`, which every analog bench simulates, is typed out from Yosys's synthesis of the RTL by `scripts/ctl_spice.tcl`, and `make ctl-check`, which CI runs, fails if the committed netlist differs from what the RTL gives. The bench `logic` runs the RTL in Icarus inside ngspice through d_cosim, with the kit's cells cut out of its Verilog at build time and delays from its typical Liberty (`benches/logic/tia_ctl.sdf`, written by OpenSTA through `make ctl-sdf`), against the model's enables. The bias's ready level is a stimulus of its own there. It makes 16 changes, among them every pair of ranges, three passes through a fourth code with skews of 0.3 to 1 ns between RANGE1 and RANGE0, EN rising and falling during a change, and two DAC codes, two wakes with ready coming late, and checks that the loop never opens, the order of the read-backs, the rest states, the DAC bits, pd, that shunt lets go only after the bias is ready, and the model's output level. The same bench holds every combination of RANGE1, RANGE0, EN and ready_n from time zero with every net unknown and counts unknown outputs. The bench `flow` takes tia_ctl through the kit's stock OpenROAD flow (`flow/config.mk`, `flow/constraint.sdc`, `make flow`) at the slow and fast Liberty corners with a 5% derate, every input bounded at 2 ns. The notes "Control logic bench", "Control logic through the OpenROAD flow" and "Make-before-break enables of three ranges" give the details.

## Running it

The project needs the IHP SG13G2 kit under `PDK_ROOT`, xschem, ngspice, Magic, tclsh, OpenVAF, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `FLOW_HOME` (and OpenSTA's `sta` for `make ctl-sdf`), a Python with KLayout's module (`PYTHON_EXE`, for the drawn core's GDS post-step and its picture) and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything still failing is on the open list.

```
make && make tran     # netlists and the drawn core, then the whole-IP transient at tt with its figures
make test             # tcltest suite of the measurement, fit, logic, flow and rule scripts
make layout           # the drawn core, build/layout/tia_opamp.gds
make rules            # LU.b and wide-metal spacing measured on the drawn core
make model logic      # the Verilog-A model, and the kit cells of the control's bench
make ctl-check        # spice/tia_ctl.spice against a fresh synthesis of rtl/tia_ctl.sv
make flow             # the control through the stock OpenROAD flow
make ctl-sdf          # the logic bench's cell delays, with OpenSTA's sta
make crossings        # every row at the five crossings, outside CI
make model-compare    # the model against the transistors on every figure, outside CI
```

Every make target that simulates builds the netlists and the drawn core first. `make datasheet` runs every bench of the datasheet at every corner into `build/ds`, and `make offset`, `make area` and `make plots RUN=build/ds` take its figures and plots from there. The plots need matplotlib, which the machine lacks; we install it from PyPI into a virtual environment outside the repository (`python3 -m venv ~/.venvs/plot && ~/.venvs/plot/bin/pip install matplotlib`) and pass its python as `PLOT_PYTHON`.

`make signoff` builds the core and runs the whole sign-off of the IP (about 21 minutes on 8 cores, 17 of them its rows and 4 its planted faults, most of it dc's 90 mismatch samples, tran, the wake and start-up on the extracted core), `make extracted` then reads its run folders, `make review` runs the block benches of the design review at every corner, `make records` runs the long records on the model, and `.ci/run` is what CI runs: every configuration in `signoff/`, the rule script, the netlist check and the tests, in about 25 minutes on a clean clone (the run-time note).

## How the design works

The beta multiplier runs its NMOS pair in weak inversion over an rhigh resistor, so the unit bias current goes as UT/R, and VCM, taken from a string of the same rhigh unit, is proportional to absolute temperature and set by a ratio (0.237 V at slow_cold, 0.312 V at tt, 0.383 V at fast_hot). The pair's diode is level-shifted by a quarter-size diode and a resistor of the same unit, so both devices keep at least 5.86 kT/q of drain voltage at every corner and crossing. tia_vcmbuf buffers VCM behind a filter, with a timer that bypasses the filter for the first 18 to 72 us after power-up.

The amplifier is a PMOS pair (200u/0.6u) into an NMOS mirror whose output device is cascoded, with the cascode's gate set by a replica of its own stack, then an NMOS common-source stage M6 on a PMOS load M7. M5's and M7's gates reach vbp through rhigh and cap_cmim filters. The pair, tail, mirror, cascode, M6, M7 and the bias devices M8 and M9 keep at least 50 mV of Vds - Vdsat at rest and at full scale, at every corner (the headroom bench of `make review`: 68.8 mV at least, slow_cold) and crossing (54.3 mV at least).

The loop's damping is not constant over the corners. The bias current follows T/R, but the pair runs in moderate inversion, where its gm follows the current rather than 1/R, so gm1 Rf moves by 1.3 times and the photodiode's capacitance does not follow the cap_cmim corner. pm_a runs from 66.2 degrees at fast_hot to 89.0 at slow_cold in the sign-off. The compensation is sized at both ends: the margin at ff and 85 C sets Cc and Rz, and bw_a at slow_cold sets Cf_A, which the overdamped loop there can afford (the note "Loop damping over the corners").

The feedback gates sit on the summing-node side, where the voltage stays at VCM. TG_A is ten unit gates and TG_B one, so Ron_B = 10 Ron_A and the ratio (10 U + Ron_B)/(U + Ron_A) stays at 10 at every corner; the feedback resistors are one rhigh unit for Rf_A and ten of the same unit for Rf_B.

Range C's resistor is a hundred of the same unit in series, kept as separate devices so that the string's 0.7 pF to the substrate stays spread along it. To first order that capacitance acts as a small negative capacitance across Rf_C and beyond that adds phase lag, so the string itself, not the amplifier, sets range C's bandwidth, and Cf_C (11 um square) sits in a narrow window between peaking when hot and bandwidth when cold. Range C reaches its string through one unit gate on sel_c and then nine unit gates that are always on. DC sees ten gates, so Z_C / Z_B stays at 10 as Z_B / Z_A does, while Cf_C, which hangs from the first gate's far side, sees only one gate's resistance. There is no plate under the string, because one driven from OUT would return the string's capacitance as extra feedback capacitance. Range C runs with range B's compensation.

The dark-current DAC draws its current from vbp, so its step follows UT/R like every other current, and one step at OUT in range C is a resistor ratio times UT. Every current cell, the reference diode included, is one PMOS unit (w=0.2u, l=80u) in strong inversion, and bit k is 2^k units, so the bits are ratioed by count alone. The units' gate line is filtered by 1 MOhm of rhigh into their own gate capacitance and 6 pF, because a mirror passes its reference's relative noise at any ratio. An off bit is steered into a dump diode rather than switched off, so every unit stays saturated and the line's charge does not change with the code. The DAC's design note gives the details.

EN low powers the IP down. The control then turns every range and DAC bit off and raises pd and shunt. tia_bias pulls its PMOS gates and vbp to VDD and its NMOS gates to VSS, and holds its start-up circuit off, so every current in the IP stops, and tia_opamp needs no switch of its own. tia_vcmbuf empties its timer capacitor, so EN's rise is a start-up with the VCM filter bypassed. In tia_top, shunt pulls OUT to VSS and holds IIN at VSS through two switches in series, which carry a lit photodiode's 40 uA with under 25 mV so that the diode never forward-biases. While the IP runs, the middle of that pair is held at VCM, so the switch adds no leakage noise to range C.

EN's rise lowers pd at once, but shunt only once tia_bias reports ready. Its timer starts when the bias conducts and runs for a few microseconds (2.2 us after EN's rise at tt, 4.5 us at slow_cold), by which time the core's gate filters have settled far enough for the loop to take a lit photodiode's current over from the switch. Released with EN, a photodiode lit at 40 uA pulled IIN 0.35 V below ground at tt before the loop could hold it. The timer's node is the port ready_n itself and counts down from VDD, so in DC it reads ready whatever the bias does, and it goes into a single gate beside EN, so the stepping of an operating point settles shunt as early as pd (the notes "Lit wake" and "Ready timer and the operating point at slow_cold and ss_bcs").

The Miller compensation switches with the range. Cc_B with its nulling resistor Rz_B is always in place, and Cc_X with Rz_X joins it in range A through a 1 um switch on M6's gate side, sized so that its resistance at slow_cold is about a quarter of Rz_X and its charge on M6's gate is small; Cc_X's free plate is held at a replica of M6's gate voltage while it is out. The control is make-before-break: an enable turns on at once and the old one turns off only after the asked-for one has been read back from its driven net, so the loop is never open during a change, also when a skew between RANGE1 and RANGE0 passes a third range for a moment, and Cc_X is in place whenever range A's feedback is.

More detail is in the datasheet (for a designer who integrates the IP), the design review (its findings and the runs that cover them) and the design notes (each design failure met, with its cause and fix), all under `doc/`.
