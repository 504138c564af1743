# anklet-tia datasheet

anklet-tia is a two-range transimpedance amplifier on IHP SG13G2 for an external photodiode. It holds the photodiode's cathode at a common-mode voltage VCM and gives the on-chip SAR ADC a voltage OUT = VCM + I Z, where I is the photocurrent drawn out of IIN and Z is the transimpedance of the selected range. Range A (Z about 10 kOhm) takes up to 40 uA and range B (Z about 100 kOhm) up to 4 uA, so full scale is about 0.4 V above VCM in both. The IP runs from one 1.2 V supply (1.08 V to 1.32 V) from -40 C to 85 C, on sg13_lv devices only.

Every transistor figure below comes from a simulation of the whole IP with the core amplifier tia_opamp as Magic extracts it from its layout, and with tia_bias, tia_vcmbuf, tia_fbnet and the range control's kit cells on schematic transistors. The photodiode is 1.5 pF with 10 MOhm across it, and OUT drives the ADC stand-in of the benches, a transmission-gate sampling switch into 2 pF. The three corners are these:

| Corner | Devices | VDD | Temperature | rhigh and cap_cmim |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.08 V | -40 C | wcs |
| fast_hot | ff | 1.32 V | 85 C | bcs |

Each table names the bench that made its figures. A bench BENCH at corner CORNER was run as `signoff sim signoff/tia.toml BENCH --corner CORNER -j 1 --out build/ds/BENCH-CORNER` on the commit that carries this datasheet, which is what `make datasheet` runs for every bench and corner.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.2 V, from 1.08 V to 1.32 V |
| VSS | supply | ground |
| IIN | analog input | photodiode cathode, held at VCM, with the photocurrent flowing out of the pin |
| OUT | analog output | VCM + I Z, into the ADC's sampling switch and 2 pF |
| RANGE | digital input | low selects range A, high selects range B, CMOS levels of VDD |

The photodiode's anode goes to ground, so it is reverse biased by VCM. VCM is not a pin. Because VCM moves with temperature, the ADC takes its zero best from a dark sample.

## Operation

### Ranges

| Range | RANGE | Rf | Full scale | Z at tt | Bandwidth at tt |
|---|---|---|---|---|---|
| A | low | one rhigh unit, 10 kOhm | 40 uA | 9.99 kOhm | 45.9 MHz |
| B | high | ten rhigh units, 100 kOhm | 4 uA | 99.9 kOhm | 15.7 MHz |

Both feedback resistors are rhigh, so Z follows the rhigh corner and its temperature coefficient. Over the three corners Z moves from -34% to +45% of its typical value, and a design that needs an absolute gain must calibrate it. The ratio of the two ranges is held by construction. Rf_B is ten units of Rf_A's resistor and TG_B is one tenth of TG_A, so Z_B / Z_A stays near 10 at every corner and under mismatch.

VCM comes from a string of the same rhigh unit in the bias generator and is proportional to absolute temperature. It is 0.311 V at tt, 0.237 V at slow_cold and 0.383 V at fast_hot. For example, at slow_cold a full-scale current in range A puts OUT at 0.237 V + 40 uA x 14.5 kOhm = 0.82 V.

### Range changes

RANGE can change while the IP runs. The range control turns the new range's feedback gate on at once and turns the old one off only after it has read the new enable back from its driven net, so the loop is never open. The Miller capacitor Cc_X follows range A's enable. Its free plate is held at a replica of M6's gate voltage while it is out, so it joins the loop already charged.

A change shows on OUT as a short glitch outside the span between the old and the new level, most of it from the charge of Cc_X's switch. The tran bench makes four changes with the ADC clocked at 5 MHz, at rest and at range B's full scale, and the table gives the largest excursion of OUT past that span and of IIN from VCM.

| Change | Glitch on OUT, tt | slow_cold | fast_hot | IIN excursion, tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| A to B at rest | 61.3 mV | 49.0 mV | 76.6 mV | 8.3 mV | 6.9 mV | 9.5 mV |
| B to A at rest | 62.9 mV | 35.9 mV | 81.7 mV | 11.6 mV | 11.8 mV | 12.5 mV |
| A to B at 4 uA | 29.7 mV | 36.0 mV | 28.5 mV | 6.6 mV | 7.2 mV | 8.6 mV |
| B to A at 4 uA | 46.8 mV | 54.9 mV | 39.5 mV | 51.7 mV | 74.6 mV | 37.0 mV |

The glitch is over before the next track phase. After every change at every corner, the first track phase that ends after it (150 ns later, as the changes sit in a hold phase) already holds the new level within 1% of full scale, so no sample needs to be dropped.

### Start-up

The bias generator starts by itself from a rising supply, and the VCM buffer bypasses its filter for the first 18 us (fast_hot) to 72 us (slow_cold) so that VCM follows the bias at once. The startup bench ramps VDD from zero in 1, 10, 30, 50, 100 and 300 us with the ADC clock held, and takes the time from VDD reaching 90% until OUT stays within 5 mV of its level at the operating point. The slowest ramp is the 1 us one at every corner.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| Time to rest, slowest ramp | 1.26 us | 2.29 us | 0.37 us |

While the bypass is closed, VCM sees the bias generator's noise without the filter. A measurement that needs the low-frequency noise figures below should wait until the bypass has opened, which is 72 us after power-up at the latest.

![Start-up](tia-startup.png)

*OUT after each supply ramp at tt, from the startup bench (build/ds/startup-tt), by `make plots RUN=build/ds`. On ramps of 30 us and longer OUT is already at rest when VDD reaches 90%.*

## Specification

Each row holds at every corner unless it names one. "Extracted core" means the run described at the top.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| bw_a, range A -3 dB bandwidth | at least 20 MHz | 45.9 | 29.0 | 75.3 | ac | extracted core |
| bw_b, range B -3 dB bandwidth | at least 5 MHz | 15.7 | 9.48 | 26.9 | ac | extracted core |
| pm_a, range A loop phase margin | at least 55 deg | 79.9 | 89.3 | 66.7 | stb | extracted core |
| pm_b, range B loop phase margin | at least 55 deg | 80.1 | 89.3 | 69.0 | stb | extracted core |
| ratio, Z_B / Z_A, worst of 30 mismatch samples | 9.7 to 10.3 | 10.164 | 10.163 | 10.164 | dc | extracted core |
| noise_b, range B input noise at 1 MHz | at most 1 pA/rtHz | 0.51 | 0.40 | 0.66 | noise | extracted core |
| settle_a, range A 1% settling of 0.4 V | at most 70 ns | 27.2 | 42.0 | 24.4 | settle | extracted core |
| power, at rest | at most 2.8 mW at tt | 2.12 | | | power | extracted core |
| za_typ, range A transimpedance | 9.7 to 10.3 kOhm at tt | 9.99 | | | dc | extracted core |
| track, plateau error on the ADC's 2 pF | at most 2% of full scale | 0.84 | 0.72 | 1.01 | tran | extracted core |
| pm_buf, VCM buffer loop phase margin | at least 55 deg | 74.6 | 78.3 | 70.8 | buf_stb | extracted core |
| startup, time to rest | at most 20 us | 1.26 | 2.29 | 0.37 | startup | extracted core |
| model_bw_a, model against transistors on bw_a | at most 10% | 3.77 | 4.25 | 2.14 | model | Verilog-A model, fitted at the corner, against the extracted core |
| logic_bench, failures of the range control's bench | 0 at tt | 0 of 26 checks | | | logic | RTL with kit cells, beside the model |
| logic_unknown, outputs unknown after power-up | 0 at tt | 0 | | | logic | RTL with kit cells |
| flow_violations, routing and antenna violations | 0 at tt | 0 | | | flow | routed layout of tia_rangectl |
| flow_slack_slow, worst slack at the slow Liberty corner | at least 0 ns | 0.372 | | | flow | routed layout of tia_rangectl, 5% derate |
| flow_slack_fast, worst slack at the fast Liberty corner | at least 0 ns | 0.182 | | | flow | routed layout of tia_rangectl, 5% derate |
| bw_a_stretch, stretch goal | at least 30 MHz | 45.9 | 29.0 (missed) | 75.3 | ac | extracted core |
| bw_b_stretch, stretch goal | at least 8 MHz | 15.7 | 9.48 | 26.9 | ac | extracted core |

Every row is met at every corner. The range A stretch goal misses at slow_cold by 3.4%. The transistor rows are from the single-bench runs above. The rows of the model, the logic and the flow are from the benches model, logic and flow of `signoff run signoff/tia.toml`, which gives the same transistor figures and ends with SIGNOFF PASS.

## Transimpedance, offset and power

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

`model/tia_amp.va` models the IP between IIN and OUT for system simulation, and `make model` compiles it with OpenVAF for ngspice. Its ports are vdd, vss, iin, out, sel_a and sel_b, where sel_a and sel_b are the range enables that tia_rangectl drives. The defaults are the fit at tt. The bench model fits it again at each corner from block runs and compares it with the transistors in the same decks:

| Figure, model against transistors | tt | slow_cold | fast_hot |
|---|---|---|---|
| bw_a (MHz) | 47.7 / 45.9 | 30.2 / 29.0 | 76.9 / 75.3 |
| bw_b (MHz) | 16.1 / 15.7 | 9.75 / 9.48 | 27.3 / 26.9 |
| pm_a (deg) | 77.0 / 79.9 | 87.4 / 89.3 | 64.1 / 66.7 |
| settle_a (ns) | 26.8 / 27.2 | 41.9 / 42.0 | 22.3 / 24.4 |

The model is 2 to 5% fast in bandwidth. It carries no charge from the Cc_X switch, so it misses most of the range-change glitch at rest (0.06 mV against 61 mV at tt), and its white-plus-1/f noise reads 18 nV/rtHz at 1 MHz against the transistors' 14 nV/rtHz. The long records on it (pulse trains, range changes and overload) are in "Long records on the model", with the transistor runs beside them where one covers the same event.

## Range control timing

tia_rangectl is 14 kit cells with no clock. Routed by the stock OpenROAD flow, every path from RANGE meets a 2 ns bound at the slow Liberty corner (1.08 V, 125 C) with 0.80 ns to spare and at the fast one with 1.46 ns, with a 5% derate. The worst slack of the flow's rows, 0.372 ns slow and 0.182 ns fast, is the minimum-delay check. A RANGE edge may come at any time. The first track phase that ends after a change already holds the new level within 1% of full scale (see Range changes).

## Area

| Block | Area | Source |
|---|---|---|
| tia_opamp | 8844 um2 (134.2 um x 65.9 um) | drawn |
| tia_vcmbuf | 9970 um2 | estimate |
| tia_bias | 4980 um2 | estimate |
| tia_fbnet | 1220 um2 | estimate |
| tia_rangectl | 160 um2 | estimate |
| Total | 25200 um2 | |

Only tia_opamp is drawn. Magic measures it as 134.2 um x 65.9 um, and its GDS bounding box, which signoff reports as tia_opamp.area_um2, is 8872 um2. The other blocks are estimated from their devices by `make area`. It adds up each block's gate stripes with their source and drain contacts, its rhigh bodies, its MIM plates and the LEF size of each standard cell, and scales the sum by the ratio of tia_opamp's drawn area to its own device sum (1.18). The MIM capacitors take most of the area, in tia_vcmbuf the 8 pF of its VCM filter and 3 pF on VCM. The wiring between the blocks is not included.

![tia_opamp layout](tia_opamp-layout.png)

*The drawn core, rendered from build/layout/tia_opamp.gds by scripts/render_layout.py.*
