# anklet-tia datasheet

anklet-tia is a three-range transimpedance amplifier on IHP SG13G2 for an external photodiode. It holds the photodiode's cathode at a common-mode voltage VCM and gives the on-chip SAR ADC a voltage OUT = VCM + I Z, where I is the photocurrent drawn out of IIN and Z is the transimpedance of the selected range. Range A (Z about 10 kOhm) takes up to 40 uA, range B (Z about 100 kOhm) up to 4 uA and range C (Z about 1 MOhm) up to 0.4 uA, so full scale is about 0.4 V above VCM in each. A 6-bit current DAC into IIN cancels the photodiode's dark current, and EN powers the IP down. The IP runs from one 1.2 V supply (1.08 V to 1.32 V) from -40 C to 85 C, on sg13_lv devices only.

Every transistor figure below comes from a simulation of the whole IP with the core amplifier tia_opamp as Magic extracts it from its layout, and with tia_bias, tia_vcmbuf, tia_fbnet, tia_dac and the control's kit cells on schematic transistors, unless a table says otherwise. The photodiode is 1.5 pF with 10 MOhm across it, and OUT drives the ADC stand-in of the benches, a transmission-gate sampling switch into 2 pF. The three corners are these:

| Corner | Devices | VDD | Temperature | rhigh and cap_cmim |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

Each table names the bench that made its figures. The specification table and every figure of range C, the DAC and power-down come from `signoff run signoff/tia.toml` on the commit that carries this datasheet, or from `signoff sim signoff/tia.toml BENCH --corner CORNER -j 1` where a table names a bench that no row reads. The sections from "Transimpedance, offset and power" on, except where they name range C, the DAC or power-down, are from `make datasheet` on the commit before range C, the DAC and power-down were added (2e30a68), when the IP had ranges A and B only; they have not been run again, and their plots show ranges A and B.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.2 V, from 1.08 V to 1.32 V |
| VSS | supply | ground |
| IIN | analog input | photodiode cathode, held at VCM, with the photocurrent flowing out of the pin; held at VSS in power-down |
| OUT | analog output | VCM + I Z, into the ADC's sampling switch and 2 pF; at VSS in power-down |
| RANGE1, RANGE0 | digital input | 00 selects range A, 01 range B, 10 and 11 range C |
| DARK5 to DARK0 | digital input | binary code of the dark-current DAC |
| EN | digital input | high runs the IP, low powers it down |

The digital inputs are CMOS levels of VDD. The photodiode's anode goes to ground, so it is reverse biased by VCM. VCM is not a pin. Because VCM moves with temperature, the ADC takes its zero best from a dark sample.

## Operation

### Ranges

| Range | RANGE1, RANGE0 | Rf | Full scale | Z at tt | Bandwidth at tt |
|---|---|---|---|---|---|
| A | 00 | one rhigh unit, 10 kOhm | 40 uA | 9.99 kOhm | 46.0 MHz |
| B | 01 | ten rhigh units, 100 kOhm | 4 uA | 99.9 kOhm | 15.7 MHz |
| C | 10 or 11 | a hundred rhigh units, 1 MOhm | 0.4 uA | 1004 kOhm | 1.79 MHz |

Z at tt comes from the sign-off's dc bench (Z_A from its run without mismatch, Z_B and Z_C from its first mismatch sample), and the bandwidths from its ac bench.

Every feedback resistor is rhigh, so Z follows the rhigh corner and its temperature coefficient. Over the three corners Z moves from -34% to +45% of its typical value, and a design that needs an absolute gain must calibrate it. The ratios of the ranges are held by construction. Rf_B is ten units of Rf_A's resistor and Rf_C a hundred, TG_B is one tenth of TG_A, and range C reaches its string through ten gates of TG_B's size in series, so Z_B / Z_A and Z_C / Z_B stay near 10 at every corner and under mismatch.

Range C's bandwidth is set by its resistor string's own capacitance, 0.7 pF spread along 1 MOhm, and its response peaks by about 1 dB at tt and 2 dB at fast_hot (ac bench, schematic). Its 1% settling of a 0.4 V step takes 1046 ns at tt and 1530 ns at slow_cold.

VCM comes from a string of the same rhigh unit in the bias generator and is proportional to absolute temperature. It is 0.311 V at tt, 0.237 V at slow_cold and 0.383 V at fast_hot. For example, at slow_cold a full-scale current in range A puts OUT at 0.237 V + 40 uA x 14.5 kOhm = 0.82 V. In range C the photodiode's 10 MOhm shunt draws VCM / 10 MOhm, 31 nA at tt, which Rf_C turns into an offset of about 35 mV at OUT; the DAC can cancel it with the dark current.

### Dark-current DAC

The DAC sources current into IIN from VDD, which cancels current that leaves IIN without light: the photodiode's dark current, which doubles about every 8 C, and its shunt's VCM / 10 MOhm. Its step is about 10 nA at tt and follows the bias current, which goes as T/R, so it moves with the corner much as Z does. One step is about 10 mV at OUT in range C and 1 mV in range B. A code above the current it cancels drives OUT below VCM, toward VSS. This is an overload like any other, and the IP recovers when the code is lowered (dark_over bench, below).

| DAC (dac and dac_noise benches, tia_dac with tia_bias on schematic transistors) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Full scale, code 63 | 627.3 nA | 328.5 nA | 1143 nA |
| Largest step | 10.06 nA | 5.308 nA | 18.18 nA |
| Noise at full code and 100 kHz, over the shot noise of its current | 0.70 | 0.75 | 0.66 |

The worst DNL over all codes in 30 mismatch samples at tt is 0.28 LSB. At code zero the DAC puts no current into IIN; its cells then run into VSS.

With no light in range C, code 63 for 5 us and then code 0 (dark_over bench, schematic transistors, `signoff sim signoff/tia.toml dark_over --corner CORNER --schematic --samples 0`):

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Lowest OUT under code 63 | 24.7 mV | 13.7 mV | 49.6 mV |
| Highest IIN under code 63 | 0.577 V | 0.399 V | 0.749 V |
| Recovery after the code is lowered, to within 1% of full scale | 2.28 us | 2.50 us | 1.65 us |

### Power-down

EN low turns every range and DAC bit off, stops every current in the IP and holds IIN and OUT at VSS, so a lit photodiode never forward biases. EN's rise is a start-up: the bias starts and the VCM filter is bypassed as at power-up. The switches on IIN and OUT open only once the bias has run for a few microseconds, because until the core's output stage is up nothing else holds IIN against the photocurrent. While they hold, the amplifier drives OUT toward VDD against its switch, so a sample taken in the first microseconds after EN's rise reads full scale.

The pd bench keeps a photodiode lit across EN's fall and rise, at 40 uA in range A and at 0.4 uA in range C, with the ADC's 2 pF on OUT. The wake bench raises EN after a long power-down with no light and the ADC clocked at 5 MHz, and reads the wake on the 2 pF at the end of each track phase. Both figures are from `signoff run signoff/tia.toml` (see "Specification").

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Supply current with EN low, 3 us after EN's fall (pd) | 0.597 uA | 0.318 uA | 3.41 uA |
| Switches on IIN and OUT released after EN's rise (pd) | 2.20 us | 4.55 us | 1.22 us |
| Lowest IIN, light on across EN's fall and rise (pd) | -16.9 mV | -14.1 mV | -19.7 mV |
| Lowest OUT, same runs (pd) | -3.25 mV | -2.56 mV | -3.59 mV |
| Wake, EN rising until the samples rest within 5 mV (wake) | 2.30 us | 4.70 us | 1.30 us |

The supply current is still falling slowly 3 us after EN's fall, so these figures are upper bounds.

### Range changes

RANGE1 and RANGE0 can change while the IP runs. The control turns the asked-for range's feedback gate on at once and turns the old one off only after it has read the new enable back from its driven net, so the loop is never open. A skew between RANGE1 and RANGE0 asks for a third range for a moment (01 to 10 through 00 or 11), and that range's gate turns on and off in the same way, so the loop stays closed then too. The Miller capacitor Cc_X follows range A's enable. Its free plate is held at a replica of M6's gate voltage while it is out, so it joins the loop already charged.

A change shows on OUT as a short glitch outside the span between the old and the new level, most of it from the charge of Cc_X's switch. The datasheet bench changes makes six range changes with the ADC clocked at 5 MHz: A to B and back at rest and at range B's full scale, A to C at rest, and C to B at range C's full scale through the fourth code (RANGE1 falls 3 ns after RANGE0 rises, so 11 is passed). It also steps the DAC from code 0 to 8 and back in range C at rest. The table gives the largest excursion of OUT past the span, the time until the ADC's samples are back within 1% of full scale, and the largest excursion of IIN from VCM (`signoff sim signoff/tia.toml changes --corner CORNER -j 1` on the circuits of 27a7a65, extracted core; no row reads it, so the sign-off does not run it).

| Change | Glitch on OUT, tt | slow_cold | fast_hot | Samples back within 1%, tt | slow_cold | fast_hot | IIN excursion, tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|---|---|
| A to B at rest | 60.9 mV | 49.4 mV | 76.4 mV | 150 ns | 150 ns | 150 ns | 8.2 mV | 6.9 mV | 9.4 mV |
| B to A at rest | 61.2 mV | 34.8 mV | 79.6 mV | 150 ns | 150 ns | 150 ns | 11.5 mV | 11.7 mV | 12.3 mV |
| A to B at 4 uA | 29.1 mV | 36.2 mV | 27.9 mV | 150 ns | 150 ns | 150 ns | 6.5 mV | 7.2 mV | 8.4 mV |
| B to A at 4 uA | 45.6 mV | 53.9 mV | 38.2 mV | 150 ns | 150 ns | 150 ns | 51.5 mV | 74.4 mV | 36.9 mV |
| A to C at rest | 65.1 mV | 128 mV | 29.3 mV | 950 ns | 1350 ns | 550 ns | 7.5 mV | 10.6 mV | 6.5 mV |
| C to B at 0.4 uA, through 11 | 97.2 mV | 127 mV | 75.3 mV | 150 ns | 150 ns | 150 ns | 24.6 mV | 37.2 mV | 15.4 mV |

The sign-off's tran bench keeps two of these changes, A to B and B to C at rest, between the pulses of every range that the track row reads.

After the changes between ranges A and B, and after C to B, the first track phase that ends after the change (150 ns later, as the changes sit in a hold phase) already holds the new level within 1% of full scale. After a change into range C the samples take longer, as range C's own settling does, so the first samples after it should be dropped. A DAC step early after power-up falls short of its level, because the DAC's gate line is still settling (see "Dark-current DAC" and the open list).

### Start-up

The bias generator starts by itself from a rising supply, and the VCM buffer bypasses its filter for the first 18 us (fast_hot) to 72 us (slow_cold) so that VCM follows the bias at once. EN's rise after power-down is the same start-up. At power-up, as after EN's rise, IIN and OUT stay on their switches to VSS until the bias has run for a few microseconds (see "Power-down"). The startup bench ramps VDD from zero in 1, 10, 30, 50, 100 and 300 us with EN tied to VDD and the ADC clock held, and takes the time from VDD reaching 90% until OUT stays within 5 mV of its level at the operating point.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Time to rest, slowest ramp | 2.10 us | 4.63 us | 0.621 us |

While the bypass is closed, VCM sees the bias generator's noise without the filter. A measurement that needs the low-frequency noise figures below should wait until the bypass has opened, which is 72 us after power-up or a wake at the latest.

![Start-up](tia-startup.png)

*OUT after each supply ramp at tt, from the startup bench (build/ds/startup-tt) on the commit before range C, the DAC and power-down, by `make plots RUN=build/ds`. On ramps of 30 us and longer OUT is already at rest when VDD reaches 90%.*

## Specification

Each row holds at every corner unless it names one. "Extracted core" means the run described at the top; "block" means tia_dac with tia_bias and tia_vcmbuf on schematic transistors. The figures are from `signoff run signoff/tia.toml` in the CI run of 27a7a65 on a clean clone, whose circuits and benches this commit keeps. The configuration ends with SIGNOFF OPEN, with noise_c at slow_cold on the open list.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| bw_a, range A -3 dB bandwidth | at least 20 MHz | 46.0 | 29.0 | 75.3 | ac | extracted core |
| bw_b, range B -3 dB bandwidth | at least 5 MHz | 15.7 | 9.49 | 26.9 | ac | extracted core |
| pm_a, range A loop phase margin | at least 55 deg | 79.4 | 89.0 | 66.2 | stb | extracted core |
| pm_b, range B loop phase margin | at least 55 deg | 79.7 | 88.9 | 68.6 | stb | extracted core |
| ratio, Z_B / Z_A, worst of 30 mismatch samples | 9.7 to 10.3 | 10.145 | 10.144 | 10.145 | dc | extracted core |
| noise_b, range B input noise at 1 MHz | at most 1 pA/rtHz | 0.51 | 0.40 | 0.66 | noise | extracted core |
| settle_a, range A 1% settling of 0.4 V | at most 70 ns | 27.2 | 42.1 | 24.6 | settle | extracted core |
| power, at rest | at most 2.8 mW at tt | 2.12 | | | power | extracted core |
| za_typ, range A transimpedance | 9.7 to 10.3 kOhm at tt | 9.99 | | | dc | extracted core |
| track, plateau error on the ADC's 2 pF | at most 2% of full scale | 0.944 | 0.933 | 1.01 | tran | extracted core |
| pm_buf, VCM buffer loop phase margin | at least 55 deg | 74.6 | 78.4 | 70.9 | buf_stb | extracted core |
| startup, time to rest | at most 20 us | 2.10 | 4.63 | 0.621 | startup | extracted core |
| model_bw_a, model against transistors on bw_a | at most 10% | 0.89 | 0.89 | 0.067 | model | Verilog-A model, fitted at the corner, against the extracted core |
| logic_bench, failures of the control's bench | 0 at tt | 0 of 177 checks | | | logic | RTL with kit cells, beside the model |
| logic_unknown, outputs unknown after power-up | 0 at tt | 0 | | | logic | RTL with kit cells |
| flow_violations, routing and antenna violations | 0 at tt | 0 | | | flow | routed layout of tia_ctl |
| flow_slack_slow, worst slack at the slow Liberty corner | at least 0 ns | 0.130 | | | flow | routed layout of tia_ctl, 5% derate |
| flow_slack_fast, worst slack at the fast Liberty corner | at least 0 ns | 0.126 | | | flow | routed layout of tia_ctl, 5% derate |
| bw_c, range C -3 dB bandwidth | at least 1 MHz | 1.79 | 1.12 | 2.97 | ac | extracted core |
| pm_c, range C loop phase margin | at least 55 deg | 101 | 104 | 95.4 | stb | extracted core |
| ratio_cb, Z_C / Z_B, worst of 30 mismatch samples | 9.7 to 10.3 | 10.091 | 10.113 | 10.074 | dc | extracted core |
| noise_c, range C input noise at 100 kHz, DAC at zero | at most 0.25 pA/rtHz | 0.162 | not measured (open) | 0.227 | noise_c | extracted core |
| settle_c, range C 1% settling of 0.4 V | at most 2 us | 1046 ns | 1530 ns | 667.8 ns | settle | extracted core |
| dac_fs, DAC full scale | at least 300 nA | 627.3 | 328.5 | 1143 | dac | block |
| dac_lsb, largest DAC step | at most 20 nA | 10.06 | 5.309 | 18.18 | dac | block |
| dac_dnl, worst DNL of 30 mismatch samples | at most 0.5 LSB at tt | 0.260 | | | dac | block |
| dac_noise, DAC noise at full code and 100 kHz over its shot noise | at most 1.0 | 0.701 | 0.750 | 0.661 | dac_noise | block |
| pd_current, supply current with EN low | at most 1 uA at tt | 0.597 | | | pd | extracted core |
| wake, EN rising after a long power-down until the ADC's samples rest within 5 mV | at most 20 us | 2.30 | 4.70 | 1.30 | wake | extracted core |
| pd_iin, lowest IIN with the light on across EN's fall and rise, ranges A and C | at least -50 mV | -16.9 | -14.1 | -19.7 | pd | extracted core |
| pd_out, lowest OUT over the same runs | at least -50 mV | -3.25 | -2.56 | -3.59 | pd | extracted core |
| vcm_bypass, VCM filter bypassed after EN's rise (to the end of the run) | at least 5 us | 9.50 | 9.50 | 9.50 | pd | extracted core |
| bw_a_stretch, stretch goal | at least 30 MHz | 46.0 | 29.0 | 75.3 | ac | extracted core |
| bw_b_stretch, stretch goal | at least 8 MHz | 15.7 | 9.49 | 26.9 | ac | extracted core |
| bw_c_stretch, stretch goal | at least 2 MHz | 1.79 | 1.12 | 2.97 | ac | extracted core |
| dac_noise_stretch, stretch goal | at most 0.5 | 0.701 | 0.750 | 0.661 | dac_noise | block |

Every row is met at every corner, except noise_c at slow_cold, which is not measured there: ngspice's default solver, which .noise needs, finds no operating point of range C on the extracted core at slow_cold. It is on the open list. One earlier sign-off run, with the ready timer's first wiring, solved it and gave 0.119 pA/rtHz. The stretch rows bw_a_stretch (slow_cold), bw_c_stretch (tt and slow_cold) and dac_noise_stretch (every corner) miss and gate nothing.

## Transimpedance, offset and power

This section and the next four, up to the behavioural model, are from `make datasheet` on the commit before range C, the DAC and power-down were added (2e30a68), with ranges A and B only. They were not run again, and range C's figures are in the specification table and the operation section above.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Z_A | 9.99 kOhm | 14.51 kOhm | 6.56 kOhm |
| Z_B | 99.9 kOhm | 145.2 kOhm | 65.7 kOhm |
| Z_B / Z_A | 10.002 | 10.002 | 10.003 |
| VCM | 0.311 V | 0.237 V | 0.383 V |
| Supply current at rest | 1.76 mA | 0.90 mA | 3.35 mA |
| Power at rest | 2.12 mW | 0.97 mW | 4.43 mW |

Z and VCM are from the dc bench without mismatch. The supply current and power are from the power bench, which ramps VDD in 1 us and averages the current from 15 us to 20 us.

The output offset before trim is OUT - VCM with no photocurrent, which the dc bench prints as offset_a_mv and offset_b_mv. Over its 30 mismatch samples at each corner (`make offset`):

| Offset | tt | slow_cold | fast_hot |
|---|---|---|---|
| Range A, mean | 0.17 mV | 0.65 mV | 0.10 mV |
| Range A, standard deviation | 0.72 mV | 0.73 mV | 0.71 mV |
| Range B, mean | 3.15 mV | 3.95 mV | 2.49 mV |
| Range B, standard deviation | 0.73 mV | 0.73 mV | 0.72 mV |

The spread is mostly the core amplifier's input offset, which is the same in both ranges. Range B's mean is higher because the photodiode's 10 MOhm shunt draws VCM / 10 MOhm (31 nA at tt), which Rf_B turns into about 3 mV. A photodiode with less shunt resistance moves it further.

## Frequency response and stability

![AC response](tia-ac.png)

*Transimpedance of both ranges with no photocurrent at each corner, from the ac bench (build/ds/ac-CORNER), by `make plots RUN=build/ds`.*

Range A peaks by 0.5 dB near 20 MHz at tt and by 1.0 dB near 35 MHz at fast_hot, where its loop margin is lowest. Range B stays flat up to its corner. With the kit's analog pad cell (about 0.26 pF) added beside the photodiode, range A keeps 76.9, 87.3 and 64.1 degrees of margin at tt, slow_cold and fast_hot.

![Loop gain](tia-loop.png)

*Loop gain of the core amplifier in both ranges with no photocurrent, opened at tia_fbnet's output by double injection, from the stb bench (build/ds/stb-CORNER), by `make plots RUN=build/ds`.*

| Loop | tt | slow_cold | fast_hot |
|---|---|---|---|
| Range A, margin and crossover | 79.9 deg, 64 MHz | 89.3 deg, 57 MHz | 66.7 deg, 78 MHz |
| Range B, margin and crossover | 80.1 deg, 31 MHz | 89.3 deg, 25 MHz | 69.0 deg, 37 MHz |
| VCM buffer, margin and crossover | 74.6 deg, 17 MHz | 78.3 deg, 11 MHz | 70.8 deg, 25 MHz |

Each amplifier margin is the worse of zero and full-scale input.

## Settling and overload

![Settling](tia-settle.png)

*Range A response to a photocurrent step of 0.4 V at the output and its error against the final level, at each corner, from the settle bench (build/ds/settle-CORNER), by `make plots RUN=build/ds`.*

The settle bench steps the photocurrent so that OUT moves by 0.4 V at each corner and reports the later of the rising and falling edge's 1% settling time, 27.2 ns at tt, 42.0 ns at slow_cold and 24.4 ns at fast_hot.

The overload bench runs range B with the ADC switch held closed. It applies 4 uA (full scale) for 2 us and later 12 uA (three times full scale) for 2 us, and measures from each release until OUT stays within 1% of full scale of its rest level.

| Overload in range B | tt | slow_cold | fast_hot |
|---|---|---|---|
| Recovery after 4 uA | 61.5 ns | 58.2 ns | 40.8 ns |
| Recovery after 12 uA | 152 ns | 334 ns | 45.2 ns |
| Highest OUT during the overload | 1.20 V | 1.08 V | 1.21 V |
| Largest excursion of IIN from VCM | 307 mV | 620 mV | 15.3 mV |

At fast_hot 12 uA is not an overload, since Z_B is 65.7 kOhm and OUT only reaches 1.17 V. At the other corners OUT stops at the supply, the loop opens and the photocurrent pulls IIN down, by 0.62 V at slow_cold, which takes IIN 0.38 V below ground and forward biases the photodiode and the junctions on IIN by that much. After the release OUT stays at the supply while Rf_B charges IIN back to VCM (about 240 ns at slow_cold), and only then does the loop close and OUT settle.

## Noise

![Input noise](tia-noise.png)

*Input-referred current noise of both ranges at each corner, from the noise_spectrum bench (build/ds/noise_spectrum-CORNER), by `make plots RUN=build/ds`.*

| Input noise (pA/rtHz) | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|
| Range A, tt | 82.2 | 27.9 | 4.57 | 1.93 | 2.59 |
| Range A, slow_cold | 54.5 | 16.8 | 2.45 | 1.37 | 2.13 |
| Range A, fast_hot | 123 | 43.3 | 9.22 | 2.77 | 3.10 |
| Range B, tt | 8.31 | 2.84 | 0.61 | 0.51 | 1.75 |
| Range B, slow_cold | 5.54 | 1.73 | 0.39 | 0.40 | 1.59 |
| Range B, fast_hot | 12.4 | 4.39 | 1.08 | 0.66 | 1.77 |

Below 100 kHz the noise is flicker noise, mostly the bias generator's through VCM, and it falls by about three times per decade. In range A it is ten times larger than in range B when referred to the input, because the same voltage noise on OUT divides by a tenth of the transimpedance. Above a few MHz the amplifier's voltage noise across the photodiode's capacitance takes over. The noise_b row reads the range B figure at 1 MHz.

The noise held on the ADC's sample is an estimate from .noise, not a transient run. The noise_spectrum bench integrates the noise on the 2 pF while the switch tracks, from 1 kHz to 10 GHz, which includes the switch's own kT/C (45 uV at 27 C). That is what a sample holds when the track phase is long against the switch's time constant, as it is here (100 ns against about 1 ns). It leaves out the noise that folds in from the hold phase's switching and the ADC's own noise.

| Noise on the sample, rms | tt | slow_cold | fast_hot |
|---|---|---|---|
| Range A | 541 uV | 497 uV | 557 uV |
| Range B | 1087 uV | 908 uV | 1243 uV |

Against the nominal 0.4 V full scale this is a signal-to-noise ratio of 57 dB in range A and 51 dB in range B at tt for a single sample.

## Supply sensitivity

The supply bench changes VDD alone (the ADC's own supply stays put) with no photocurrent. At DC it reads OUT at 1.08 V and 1.32 V, and from 1 kHz to 100 MHz it reads OUT for a small signal on VDD.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| OUT against VDD at DC, range A | 17.0 mV/V | 16.3 mV/V | 17.6 mV/V |
| OUT - VCM against VDD at DC, range A | -0.67 mV/V | -0.39 mV/V | -1.35 mV/V |
| OUT - VCM against VDD at DC, range B | -0.58 mV/V | -0.22 mV/V | -1.34 mV/V |
| Range A at 1 kHz, 100 kHz, 1 MHz, 10 MHz (dB) | -35.5, -49.2, -46.9, -28.7 | -34.0, -50.6, -44.2, -27.2 | -36.2, -46.1, -49.3, -32.0 |
| Range B at 1 kHz, 100 kHz, 1 MHz, 10 MHz (dB) | -35.4, -46.6, -30.6, -7.5 | -33.9, -46.4, -26.6, -7.7 | -36.2, -44.8, -35.0, -10.1 |

At low frequency OUT follows VCM, which moves by about 17 mV per volt of supply, and OUT - VCM hardly moves. A converter that takes its zero from a dark sample removes this. In range B the rejection falls to about -8 dB at 10 MHz, near range B's bandwidth, where its loop has little gain left to reject the supply. Supply noise near 10 MHz must be filtered before it reaches VDD when range B is in use.

## Behavioural model

`model/tia_amp.va` models the IP between IIN and OUT for system simulation, and `make model` compiles it with OpenVAF for ngspice. Its ports are vdd, vss, iin, out, sel_a, sel_b, sel_c, pd and d5 to d0, the control's decoded outputs, and `benches/model/tia_top_model.spice` puts tia_ctl's gates in front of it with the IP's own pins. Range A's feedback is lumped, and the strings of ranges B and C are ten RC sections each. The defaults are the fit at tt. The bench model fits it again at each corner from block runs and compares it with the transistors in the same decks (`signoff run signoff/tia.toml`, bench model):

| Figure, model against transistors | tt | slow_cold | fast_hot |
|---|---|---|---|
| bw_a (MHz) | 46.4 / 46.0 | 29.3 / 29.0 | 75.3 / 75.3 |
| bw_b (MHz) | 15.6 / 15.7 | 9.44 / 9.49 | 26.4 / 26.9 |
| bw_c (MHz) | 1.77 / 1.79 | 1.10 / 1.12 | 2.95 / 2.97 |
| pm_a error (deg) | 1.2 | 0.7 | 1.1 |
| settle_a error | 0.4% | 1.5% | 31.3% |
| settle_c error | 2.4% | 6.3% | 1.7% |

The 31% settle_a error at fast_hot is the 1% band's edge in a ringing response: the first undershoot is 5.7 mV on the transistors and 4.0 mV on the model, and the two waveforms agree within 2 mV from 8 ns after the edge (see the model's note).

It carries no charge from the Cc_X switch, so it misses most of the range-change glitch at rest, and its DAC steps at once where the transistors' gate line settles slowly after power-up. Its power-down switch resistance, supply current in power-down and wake time constant are estimates, not fits. The long records on it (pulse trains, range changes and overload) are in "Long records on the model", with the transistor runs beside them where one covers the same event.

## Control timing

tia_ctl is 54 kit cells with no clock, typed out from Yosys's synthesis of `rtl/tia_ctl.sv`. Routed by the stock OpenROAD flow, every path from RANGE1, RANGE0, DARK and EN meets a 2 ns bound at the slow Liberty corner (1.08 V, 125 C) and the fast one, with a 5% derate; the tightest slow path is 1.885 ns (EN through range C's hold, driver and read-back to sel_a). The worst slack of the flow's rows, 0.130 ns slow and 0.126 ns fast, is the minimum-delay check. A RANGE or EN edge may come at any time, and a skew between RANGE1 and RANGE0 passes a third range for a moment without opening the loop.

## Area

| Block | Area | Source |
|---|---|---|
| tia_opamp | 8844 um2 (134.2 um x 65.9 um) | drawn |
| tia_vcmbuf | 9967 um2 | estimate |
| tia_fbnet | 8919 um2 | estimate |
| tia_dac | 6793 um2 | estimate |
| tia_bias | 4987 um2 | estimate |
| tia_ctl | 496 um2 | estimate |
| Total | 40007 um2 | |

Only tia_opamp is drawn. Magic measures it as 134.2 um x 65.9 um, and its GDS bounding box, which signoff reports as tia_opamp.area_um2, is 8872 um2. The other blocks are estimated from their devices by `make area`. It adds up each block's gate stripes with their source and drain contacts, its rhigh bodies, its MIM plates and the LEF size of each standard cell, and scales the sum by the ratio of tia_opamp's drawn area to its own device sum (1.18). The MIM capacitors take most of the area, in tia_vcmbuf the 8 pF of its VCM filter and 3 pF on VCM, and range C's hundred resistor units most of tia_fbnet's. The wiring between the blocks is not included.
