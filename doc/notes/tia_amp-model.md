# Verilog-A model of the IP

`model/tia_amp.va` is a behavioural model of the whole IP between IIN and OUT, for system simulations where the transistor netlist is too slow. It covers the three ranges, the dark-current DAC and power-down, and it takes the control's decoded outputs (the enables, the DAC bits and pd), so the control's own gates or RTL sit outside it. `make model` compiles it with OpenVAF into `build/model/tia_amp.osdi`, and ngspice loads it with `pre_osdi` (or `osdi` in a start-up file):

```
.model tiamod tia_amp
Nx vdd 0 iin out sel_a sel_b sel_c pd d5 d4 d3 d2 d1 d0 tiamod
```

`benches/model/tia_top_model.spice` wraps it as tia_top, with the same pins as the transistor top level and the gate netlist of tia_ctl (`spice/tia_ctl.spice`) between the pins and the model.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | draws the IP's rest current (idd), or idd_pd in power-down |
| vss | supply | reference of every internal node |
| iin | in/out | summing node, photodiode on the outside |
| out | out | output to the ADC |
| sel_a, sel_b, sel_c | in | range enables, 0 to vdd, high is on |
| pd | in | power-down, high is off |
| d5 to d0 | in | DAC code, d5 the most significant bit, high is one |

Every input is read as a smooth step (a tanh about vdd/2, 40 mV wide), so a change moves the model without a step and two enables can be on together during a make-before-break change.

## Equations

The amplifier is the two-pole form with a zero,

    A(s) = A0 (1 + s/wz) / ((1 + s A0/wgbw) (1 + s/wp2)),

driven by VCM minus v(iin) and inverting. The first stage is a transconductance gm1 = 2 pi GBW Cc into Cc, limited to the tail current by itail tanh(gm1 vd / itail), so the output slews at itail/Cc. Its state is the output voltage before p2 and z, and a stiff conductance beyond the output's reach keeps it from winding up. The second pole and the zero follow as a lag and a lead on two more internal nodes, and OUT is driven through 10 Ohm from a soft clamp between vout_low and vout_high.

The compensation switches with sel_a, as Cc_X does in tia_opamp, so ranges A and B each have their own A0, GBW, p2, z and Cc. Range C runs with range B's compensation, as the transistors do, and so with range B's fit.

Each feedback branch sits behind a conductance that follows its own enable and never falls below 1 pS. Range A's branch is Ron_A in series with Rf_A || Cf_A. The strings of ranges B and C are ten and a hundred rhigh units, and their capacitance to substrate is spread along them: to first order it acts as a feedback capacitance of -Cstr/6, and beyond that it adds phase lag, which a lumped Rf || Cf can't follow. So each of these branches is its gate into a node mid, Cf from mid to OUT, and from mid to OUT a ladder of ten equal sections of the string's resistance with its capacitance cstr spread over the eleven nodes (half at each end). For range C the resistance holds the nine always-on gates as well, and the gate in front of mid is the one unit gate on sel_c, which is all that Cf_C sees. During a change both branches conduct. Every section of every resistor carries its thermal noise, and the input-referred voltage noise of the amplifier (white_noise and flicker_noise) sits on its reference side, so it shows in `.noise`. The input capacitance of the pair, the feedback gates' junctions and the DAC's output is one capacitor from iin to vss.

The DAC is a current of lsb times the code from vdd into iin, with its shot noise 2 q I times dac_noise. It fades as vdd - v(iin) falls below about vdac_sat, as its PMOS sources lose their headroom, so a code above the input's dark current drives OUT to its bottom clamp and lifts iin, and recovers when the code is lowered.

With pd high the amplifier's tail current and its output source are off, the DAC is off, iin and out are each held to vss through r_pd (the power-down switches), and vdd draws idd_pd. VCM lies on an internal node that relaxes to vss in power-down and back to vcm with the time constant tau_wake.

Only continuous-time constructs are used (ddt, tanh, exp, ln, generate loops over the string nodes, and conditions that switch where both sides agree to double precision), because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong.

## Parameters and their fit

The defaults are the tt fit. Every parameter in the first table is fitted again at each corner by the command bench `model` of `signoff/tia.toml`, and nothing is carried from one corner to another. The figures are from `signoff sim signoff/tia.toml model --corner CORNER`, whose card of fitted parameters (tia_amp.params.spice in the run folder) is written before the whole-IP runs.

| Parameter | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|
| a0_a, a0_b | 577.6, 577.6 | 642.9, 642.9 | 375.5, 375.6 | gain at 10 Hz |
| gbw_a (MHz) | 243.5 | 170.6 | 338.7 | fit of the gain |
| p2_a, z_a (MHz) | 79.6, 35.8 | 56.6, 21.3 | 101.3, 56.6 | fit of the gain |
| gbw_b (MHz) | 456.6 | 322.4 | 618.6 | fit of the gain |
| p2_b, z_b (MHz) | 71.5, 45.3 | 53.3, 28.8 | 81.5, 62.6 | fit of the gain |
| rf_a, ron_a (Ohm) | 9927, 66.6 | 14423, 95.4 | 6517, 56.5 | tia_fbnet at 10 kHz |
| cf_a (pF) | 0.317 | 0.349 | 0.286 | tia_fbnet, where the branch's currents are equal |
| rf_b, ron_b (Ohm) | 99278, 666 | 144239, 954 | 65167, 565 | tia_fbnet at 10 kHz |
| cf_b, cstr_b (pF) | 0.140, 0.071 | 0.153, 0.071 | 0.126, 0.071 | fit of the through admittance |
| rf_c (MOhm), ron_c (Ohm) | 1.004, 666 | 1.462, 954 | 0.659, 565 | tia_fbnet at 10 kHz |
| cf_c, cstr_c (pF) | 0.183, 0.728 | 0.201, 0.725 | 0.165, 0.731 | fit of the through admittance |
| cin (pF) | 0.677 | 0.638 | 0.717 | input admittance at 10 MHz, with the DAC's output |
| vcm (V) | 0.311 | 0.237 | 0.383 | tia_vcmbuf at rest |
| vout_low, vout_high (V) | 0.054, 1.200 | 0.029, 1.080 | 0.105, 1.320 | open-loop output at 0.2 V overdrive |
| itail (uA), cc_b (pF) | 265.7, 0.557 | 139.5, 0.455 | 368.9, 0.615 | slew of each range |
| en_white (nV/rtHz) | 12.9 | 12.3 | 11.5 | input noise at 100 kHz and 10 MHz |
| idd (mA) | 1.763 | 0.902 | 3.340 | supply at rest |
| lsb (nA) | 9.96 | 5.21 | 18.14 | tia_dac at code zero and at full code |

The first-order feedback capacitance Cf - Cstr/6 is 0.128 pF for range B and 0.061 pF for range C at tt (0.114 pF and 0.043 pF at fast_hot), which is what the lumped fit of range B used to find.

The parameters below are not fitted by the bench.

| Parameter | Default | Source |
|---|---|---|
| dac_noise | 1 | the shot noise of the DAC's own current |
| vdac_sat (V) | 0.1 | estimate |
| r_pd (Ohm) | 300 | estimate for the IIN switch |
| idd_pd (uA) | 0.45 | estimate |
| tau_wake (us) | 1 | estimate; the transistors' wake includes the VCM filter's bypass |
| rout (Ohm), goff (pS) | 10, 1 | fixed |
| vsoft, vsel_width (mV) | 10, 40 | fixed |

The bench fits lsb and adds the DAC's output capacitance (6 fF) to cin where its netlist holds tia_dac, and prints dac_fitted = 1 then; otherwise the model keeps its default step and the bench prints dac_fitted = 0. At tt the DAC gives 627.3 nA at full code and -0.03 nA at code zero.

The block benches are in `benches/model/`. They use the real tia_bias and tia_vcmbuf for vbp and VCM, and the extracted tia_opamp.

- `amp_ol.sp` drives the inverting input of tia_opamp with the output held at its input for DC by an L-C servo, so it rests at VCM as in the TIA. Its load is tia_fbnet into a summing node with the photodiode, its own input capacitance (read from a first sweep) and the ADC. It writes the gain -out/inn and the input admittance in ranges A and B, and the input-referred noise in range B.
- `amp_slew.sp` steps the inverting input 0.2 V either side of VCM, open loop, and reads the slew between 20% and 80% of the swing and the plateaus, which give the output's reach. A servo in this transient stopped ngspice with "timestep too small" at the first time point, and the overdrive is large enough that the offset does not matter.
- `fbnet_ac.sp` runs three copies of tia_fbnet, one range on in each. It holds inn and drives out from a copy of VCM behind a 1 MOhm and 1 F low-pass, which gives the through admittance, the voltage on the far side of each range's gate and the junction capacitance at inn. The note "Model fit: the feedback run moved with VCM" says why the copy is needed.
- `dac_dc.sp` holds the DAC's output at VCM and reads its current at code zero and at full code, and its output capacitance at 10 MHz.

Range A's Ron and Rf come from the lowest frequency, and its Cf from where the branch's capacitive current equals its resistive one. For ranges B and C the gate and the total resistance come from the lowest frequency too, and then Cf and cstr are fitted together by Levenberg-Marquardt on log admittance (magnitude and phase) against the ten-section ladder of the model, from 10 kHz to 100 MHz for range B and to 10 MHz for range C. The rms error of that fit over its band is 0.001 dB for range B and 0.017 dB and 0.09 degrees for range C at tt.

The tail current is range A's slew (mean of rise and fall) times the drawn Cc_B and Cc_X, 0.975 pF at typical, and cc_b is then set so that range B's slew is met as well. The noise fit passes through the density at 100 kHz and 10 MHz. The white-plus-1/f form cannot follow the VCM follower's noise below 100 kHz, and at 1 MHz it reads 18 nV/rtHz against 14 nV/rtHz.

### The amplifier fit

The transistors' non-dominant poles are a complex pair near 200 to 300 MHz with Q between 1.0 and 1.5, and the nulling resistor's zero lies near 30 to 60 MHz (see the note "Extracting p2, z and p3 for the open-loop bench"). A real p2 and a zero cannot follow that over a wide band, so the fit is made where it matters for the closed loop. The loop gain is first built from the measured gain, the fitted branch (range B's with Cf - Cstr/6) and the summing node's capacitance, which gives the crossover fc (63 MHz in range A and 30 MHz in range B at tt). GBW, p2 and z are then fitted from fc/10 to 4 fc, each point weighted by how much a relative error of the gain moves the closed-loop response there, |1/(1+T)| |T/(1+T)| |Zf/Rf|. That weight is largest between the closed loop's bandwidth and the crossover.

The fit is Levenberg-Marquardt on log gain (magnitude and phase), from four starting points, with at most 200 iterations each. p2 is held between a quarter of the band's bottom and 100 times its top, and z is fitted as 1/z, so that a right-half-plane zero comes out as a negative z instead of being forced to the left. A gain that is not positive and real at 10 Hz is rejected, as is a fit that does not converge. The unweighted rms error over the band at tt is 1.2 dB and 13 degrees in range A and 0.6 dB and 4.0 degrees in range B, most of it above 2 fc.

The core's gain also has a pole-zero pair below 1 MHz (at tt it is 487 at 100 kHz and 270 at 1 MHz in range B, where the two-pole form gives about 540 and 360). Range C's loop gain is about 10 at its closed-loop bandwidth, so this barely shows there. A fit of range B's gain from 100 kHz upward that caught the pair moved range C's model bandwidth the wrong way (1.64 MHz against 1.66 MHz, with the transistors at 1.78 MHz in that scratch run), so range C keeps range B's fit.

A first version fitted from fc/2 to 2 fc without weights. It left the model 0.6 to 0.7 dB high between 20 and 50 MHz in range A and gave bw_a 4.4% high at tt. With Cf_A drawn too large (the planted fault of the note "Planted fault: Cf_A drawn 24.5 um long") the crossover moves up to 107 MHz, above the closed loop's 31 MHz, and the error grew to 9.1%. The weighted fit gave 3.8% and 4.6% on the same runs.

## Against the transistors

The sign-off's bench model fits the model and compares it with the transistors on range A's bandwidth alone, which is its row: it runs `benches/ac.sp` for range A on both. Every other comparison below comes from the bench model_compare, which no row reads and `make model-compare` runs at each corner (`signoff sim signoff/tia.toml model_compare --corner CORNER`), so that the sign-off does not simulate the transistors' stb and settle a second time. On the circuits of 27a7a65, `make model-compare` at tt gave bw_a 0.89%, bw_b 0.95%, bw_c 0.95% (model 1.773 MHz, transistors 1.790 MHz), pm_a 1.17 degrees, settle_a 0.41% and settle_c 2.4%, against the tt column below; slow_cold and fast_hot were not run again. The figures below are from `signoff sim signoff/tia.toml model --corner CORNER` for each corner on the commit before that split, when model ran every comparison, on the extracted tia_opamp. The model runs in the same decks as the transistors: `benches/ac.sp` and `benches/settle.sp` with tia_top replaced by `benches/model/tia_top_model.spice`. The model's loop cannot be opened at a port, so its range A margin is taken from its closed-loop response, as the gain across its ports times Yf/(Yf + Yin) with the fitted branch and input capacitance. The transistors' margin is stb's pm_a.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bw_a, model / transistors (MHz) | 46.37 / 45.96 | 29.26 / 29.00 | 75.35 / 75.30 |
| bw_a_err_pct (at most 10) | 0.89 | 0.89 | 0.07 |
| bw_b, model / transistors (MHz) | 15.57 / 15.72 | 9.44 / 9.49 | 26.39 / 26.86 |
| bw_b_err_pct | 0.95 | 0.54 | 1.75 |
| bw_c, model / transistors (MHz) | 1.773 / 1.781 | 1.105 / 1.111 | 2.948 / 2.957 |
| bw_c_err_pct | 0.48 | 0.56 | 0.33 |
| pm_a, model / transistors (deg) | 78.2 / 79.4 | 88.3 / 89.0 | 65.1 / 66.2 |
| settle_a, model / transistors (ns) | 27.3 / 27.2 | 42.7 / 42.1 | 16.9 / 24.6 |
| settle_a_err_pct | 0.4 | 1.5 | 31.3 |
| settle_c, model / transistors (ns) | 1021 / 1046 | 1434 / 1530 | 656 / 668 |
| settle_c_err_pct | 2.4 | 6.3 | 1.7 |
| wall time of the command (s) | 203 | 269 | 179 |

The model is within 2% of the transistors' bandwidth in every range at every corner. tt and fast_hot ran together, slow_cold alone.

settle_a is the time after which the output stays within 1% of the step (4 mV). At fast_hot the step overshoots by about 53 mV and the first undershoot, 21 ns after the rising edge, lies close to the edge of that band: 5.7 mV below the level on the transistors, so they settle only after it, and 4.0 mV on the model, which just stays inside. The two rings agree within 2 mV from 8 ns after the edge on, so the 31% comes from the band's edge, not from the response. The figure is printed but judged by no row. Range C's settling is printed the same way. The model settles 2 to 6% sooner there, most at slow_cold.

A scratch run of `benches/noise.sp` on the two-range model with its tt defaults gave 0.521 pA/rtHz at 1 MHz in range B, against 0.51 pA/rtHz on the transistors in the sign-off run. It was not repeated on this version.
