# Verilog-A model of the IP

`model/tia_amp.va` is a behavioural model of the whole IP between IIN and OUT, for system simulations where the transistor netlist is too slow. `make model` compiles it with OpenVAF into `build/model/tia_amp.osdi`, and ngspice loads it with `pre_osdi` (or `osdi` in a start-up file):

```
.model tiamod tia_amp
Nx vdd 0 iin out sel_a sel_b tiamod
```

| Port | Direction | Function |
|---|---|---|
| vdd | supply | draws the IP's rest current (idd) |
| vss | supply | reference of every internal node |
| iin | in/out | summing node, photodiode on the outside |
| out | out | output to the ADC |
| sel_a | in | range A enable, 0 to vdd, high is on |
| sel_b | in | range B enable, 0 to vdd, high is on |

## Equations

The amplifier is the two-pole form with a zero,

    A(s) = A0 (1 + s/wz) / ((1 + s A0/wgbw) (1 + s/wp2)),

driven by VCM minus v(iin) and inverting. The first stage is a transconductance gm1 = 2 pi GBW Cc into Cc, limited to the tail current by itail tanh(gm1 vd / itail), so the output slews at itail/Cc. Its state is the output voltage before p2 and z, and a stiff conductance beyond the output's reach keeps it from winding up. The second pole and the zero follow as a lag and a lead on two more internal nodes, and OUT is driven through 10 Ohm from a soft clamp between vout_low and vout_high.

The compensation switches with sel_a, as Cc_X does in tia_opamp, so each range has its own A0, GBW, p2, z and Cc. Every one of them is blended with the same smooth enable (a tanh of sel_a about vdd/2, 40 mV wide), so a range change moves the amplifier without a step.

Each feedback branch is Ron in series with Rf || Cf, behind a conductance that follows its own enable in the same way and never falls below 1 pS. During a make-before-break overlap both branches conduct. Rf carries its thermal noise, and the input-referred voltage noise of the amplifier (white_noise and flicker_noise) sits on its reference side, so it shows in `.noise`. The input capacitance of the pair and the feedback gates' junctions is one capacitor from iin to vss.

Only continuous-time constructs are used (ddt, tanh, exp, ln and conditions that switch where both sides agree to double precision), because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong.

## Parameters and their fit

The defaults are the tt fit. Every parameter below except rout, goff, vsoft and vsel_width is fitted again at each corner by the command bench `model` of `signoff/tia.toml`, and nothing is carried from one corner to another.

| Parameter | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|
| a0_a, a0_b | 577.7, 577.7 | 642.9, 642.9 | 375.6, 375.6 | gain at 10 Hz |
| gbw_a (MHz) | 243.8 | 170.9 | 339.2 | fit of the gain |
| p2_a, z_a (MHz) | 80.8, 36.0 | 57.9, 21.5 | 102.8, 56.9 | fit of the gain |
| gbw_b (MHz) | 457.5 | 323.0 | 620.5 | fit of the gain |
| p2_b, z_b (MHz) | 72.6, 45.6 | 54.0, 28.9 | 83.1, 63.3 | fit of the gain |
| rf_a, ron_a (Ohm) | 9927, 73.6 | 14423, 107.5 | 6517, 60.8 | tia_fbnet at 10 kHz |
| cf_a (pF) | 0.303 | 0.333 | 0.274 | tia_fbnet, where the branch's currents are equal |
| rf_b, ron_b (Ohm) | 99279, 736 | 144240, 1075 | 65168, 608 | tia_fbnet at 10 kHz |
| cf_b (pF) | 0.123 | 0.137 | 0.109 | as cf_a |
| cin (pF) | 0.668 | 0.626 | 0.710 | input admittance at 10 MHz |
| vcm (V) | 0.311 | 0.237 | 0.383 | tia_vcmbuf at rest |
| vout_low, vout_high (V) | 0.054, 1.200 | 0.029, 1.080 | 0.105, 1.320 | open-loop output at 0.2 V overdrive |
| itail (uA), cc_b (pF) | 266.9, 0.554 | 139.9, 0.451 | 371.4, 0.614 | slew of each range |
| en_white (nV/rtHz) | 12.9 | 12.3 | 11.5 | input noise at 100 kHz and 10 MHz |
| idd (mA) | 1.763 | 0.902 | 3.341 | supply at rest |

The block benches are in `benches/model/`. They use the real tia_bias and tia_vcmbuf for vbp and VCM, and the extracted tia_opamp.

- `amp_ol.sp` drives the inverting input of tia_opamp with the output held at its input for DC by an L-C servo, so it rests at VCM as in the TIA. Its load is tia_fbnet into a summing node with the photodiode, its own input capacitance (read from a first sweep) and the ADC. It writes the gain -out/inn and the input admittance in each range, and the input-referred noise in range B.
- `amp_slew.sp` steps the inverting input 0.2 V either side of VCM, open loop, and reads the slew between 20% and 80% of the swing and the plateaus, which give the output's reach. A servo in this transient stopped ngspice with "timestep too small" at the first time point, and the overdrive is large enough that the offset does not matter.
- `fbnet_ac.sp` holds inn at VCM and drives out, which gives Ron and Rf at 10 kHz, Cf where the branch's capacitive current equals its resistive one, and the junction capacitance at inn.

The tail current is range A's slew (mean of rise and fall) times the drawn Cc_B and Cc_X, 0.975 pF at typical, and cc_b is then set so that range B's slew is met as well. The noise fit passes through the density at 100 kHz and 10 MHz. The white-plus-1/f form cannot follow the VCM follower's noise below 100 kHz, and at 1 MHz it reads 18 nV/rtHz against 14 nV/rtHz.

### The amplifier fit

The transistors' non-dominant poles are a complex pair near 200 to 300 MHz with Q between 1.0 and 1.5, and the nulling resistor's zero lies near 30 to 60 MHz (see the note "Extracting p2, z and p3 for the open-loop bench"). A real p2 and a zero cannot follow that over a wide band, so the fit is made where it matters for the closed loop. The loop gain is first built from the measured gain, the fitted branch and the summing node's capacitance, which gives the crossover fc (61 MHz in range A and 29 MHz in range B at tt). GBW, p2 and z are then fitted from fc/10 to 4 fc, each point weighted by how much a relative error of the gain moves the closed-loop response there, |1/(1+T)| |T/(1+T)| |Zf/Rf|. That weight is largest between the closed loop's bandwidth and the crossover.

The fit is Levenberg-Marquardt on log gain (magnitude and phase), from four starting points, with at most 200 iterations each. p2 is held between a quarter of the band's bottom and 100 times its top, and z is fitted as 1/z, so that a right-half-plane zero comes out as a negative z instead of being forced to the left. A gain that is not positive and real at 10 Hz is rejected, as is a fit that does not converge. The unweighted rms error over the band at tt is 1.2 dB and 13 degrees in range A and 0.6 dB and 3.9 degrees in range B, most of it above 2 fc.

A first version fitted from fc/2 to 2 fc without weights. It left the model 0.6 to 0.7 dB high between 20 and 50 MHz in range A and gave bw_a 4.4% high at tt. With Cf_A drawn too large (the planted fault below) the crossover moves up to 107 MHz, above the closed loop's 31 MHz, and the error grew to 9.1%. The weighted fit gives 3.8% and 4.6% on the same runs.

## Against the transistors

`signoff sim signoff/tia.toml model --corner CORNER` for each corner, on the extracted tia_opamp. The model runs in the same decks as the transistors: `benches/ac.sp` and `benches/settle.sp` with tia_top replaced by `benches/model/tia_top_model.spice`, where the range control's kit gates drive the model's enables. The model's loop cannot be opened at a port, so its range A margin is taken from its closed-loop response, as the gain across its ports times Yf/(Yf + Yin) with the fitted branch and input capacitance. The transistors' margin is stb's pm_a.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bw_a, model / transistors (MHz) | 47.66 / 45.93 | 30.22 / 28.98 | 76.90 / 75.29 |
| bw_a_err_pct (at most 10) | 3.77 | 4.25 | 2.14 |
| bw_b, model / transistors (MHz) | 16.11 / 15.70 | 9.75 / 9.48 | 27.28 / 26.85 |
| bw_b_err_pct | 2.57 | 2.86 | 1.59 |
| pm_a, model / transistors (deg) | 77.0 / 79.9 | 87.4 / 89.3 | 64.1 / 66.7 |
| settle_a, model / transistors (ns) | 26.8 / 27.2 | 41.9 / 42.0 | 22.3 / 24.4 |
| settle_a_err_pct | 1.4 | 0.3 | 8.7 |
| CPU time of the command (s) | 193 | 175 | 115 |

The model is 2 to 5% fast in bandwidth at every corner. Most of the CPU time is the transistors' stb (about 65 s at tt), settle (30 s) and ac (23 s); the block benches take about 20 s and the model's own runs 4 s.

settle_a is the time after which the output stays within 1% of the step (4 mV). At fast_hot the step overshoots by about 50 mV and the first undershoot ends close to the edge of that band, so a fraction of a millivolt there moves the settling time by a part of a ring period. The unweighted fit gave 16.6 ns on the model against 24.4 ns, with undershoots of 3.3 mV and 4.7 mV at 120 ns. The figure is printed but judged by no row.

A scratch run of `benches/noise.sp` on the model with its tt defaults gave 0.521 pA/rtHz at 1 MHz in range B, against 0.51 pA/rtHz on the transistors in the sign-off run.
