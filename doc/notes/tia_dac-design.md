# Dark-current DAC

tia_dac is a six-bit PMOS current DAC from VDD into the summing node. Every current cell, the reference diode included, is the same unit: a single sg13_lv_pmos of w=0.2u and l=80u. Bit k is 2^k units, so the bits are ratioed by count alone and no threshold offset between devices of different size moves the step. The units run in strong inversion at about 10 nA each (gm/Id near 7.6 at tt), which keeps their channel noise at about two thirds of the shot noise of the same current. A bare source in weak inversion would give all of it.

The DAC draws its current from tia_bias's vbp. MPC is one finger of the vbp diode MP4 and carries Iu/2, an NMOS mirror of identical fingers (MNA, 16 fingers, and MNB, one) takes 1/16 of that out of the reference diode (MR1 to MR35), and the units copy the diode. The chain runs about 8% above its nominal ratio, mostly because MPC and MNB see more Vds than their diodes, so the diode has 35 units rather than 32. That puts the step at 10.06 nA at tt, with the same margin to the full-scale limit at slow_cold as to the step limit at fast_hot. Both follow Iu, which is UT/Rs, and Iu itself moves from 0.51 to 1.91 of its tt value over the corners.

The units' gate line vgd is filtered from the diode by RF (1 MOhm of rhigh, w=0.5u) into the units' own gate capacitance (about 8 pF) and CF (6 pF of cap_cmim), a pole near 11 kHz at tt. The filter is needed because a mirror passes the relative noise of its reference at any ratio, and the reference here carries the noise of the diode, the NMOS mirror, MPC and vbp. MBY shorts RF while byp is high, meant to let the line follow the diode during wake without the filter's delay. The dac_wake bench shows that it does not: the line takes far longer than the wake to settle after power-up or a wake from EN, because only the reference current slews its capacitance and MBY hardly conducts near VDD - 0.6 V (see the note "Gate line settling after power-up and wake").

An off bit is steered into a dump node instead of being stopped: MSk connects bit k to iout while dk is high and MDk connects it to the dump while dk_n is high. Every unit therefore stays saturated, and the gate line sees the same charge at every code. The dump is a diode (MDD), which holds the off bits near 0.4 V so that an off MSk always sees a negative Vgs. One more unit (MUK) runs into the dump at all times to hold it up at full code, when every MDk is off. In power-down, vbp goes to VDD in tia_bias and MPD holds the NMOS mirror off. Code zero sends the whole current into VSS and none into iout.

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | |
| vbp | input | gate of tia_bias's vbp diode, Iu |
| iout | output | into the summing node IIN |
| d5..d0 | input | code, high closes MSk |
| d5_n..d0_n | input | complements, high closes MDk |
| pd | input | high in power-down |
| byp | input | high during the VCM filter's wake bypass, shorts RF |

## Results

benches/dac.sp holds iout at vref (the level the VCM follower copies onto IIN) with tia_bias on transistors and sweeps all 64 codes at DC. benches/dac_noise.sp runs .noise at full code into iout held at the same level by a quiet source. The reference's part is the gate line's noise times the units' transconductance from it (both from the same deck), over the shot noise of the DAC's own current. Commands: `signoff sim build/dac.toml dac --corner C --samples 0 -j 1` and the same for dac_noise, on a private copy of signoff/tia.toml with the DAC's cell, benches and rows; dac_dnl from `--samples 30` at tt.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| dac_fs_na, full scale | at least 300 | 627.3 | 328.5 | 1143.1 |
| dac_lsb_na, largest step | at most 20 | 10.06 | 5.31 | 18.18 |
| dac_lsb_mean_na | | 9.96 | 5.21 | 18.15 |
| dac_dnl_lsb, nominal | | 0.011 | 0.018 | 0.033 |
| dac_dnl_lsb, worst of 30 samples | at most 0.5 | 0.276 | | |
| dac_inl_lsb, nominal | | 0.007 | 0.011 | 0.052 |
| dac_leak_na, code zero | 1 nA (budget) | -0.031 | -0.024 | -0.039 |
| dac_supply_zero_ua, reference and dump at code zero | 20 (budget) | 6.27 | 3.18 | 11.91 |
| dac_ref_ua, reference branch alone | | 5.64 | 2.85 | 10.74 |
| dac_cin_full_ff, at iout, full code | about 30 (budget) | 29.6 | 31.4 | 27.9 |
| dac_cin_zero_ff, at iout, code zero | | 5.9 | 6.5 | 5.4 |
| dac_noise_ratio, 100 kHz, full code | at most 1.0 (stretch 0.5) | 0.70 | 0.75 | 0.66 |
| dac_noise_ref_ratio, the reference's part | 0.3 (budget) | 0.26 | 0.24 | 0.29 |
| dac_noise_1meg_fa, density at 1 MHz (fA/rtHz) | | 375 | 313 | 438 |
| dac_pd_supply_na, DAC supply in power-down | | 27.9 | 21.9 | 39.0 |

The leakage at code zero is the 10 GOhm that the sign-off's rshunt option puts on iout itself (0.31 V over 10 GOhm is 31 pA); the switches add no more than that. Under mismatch at tt the largest step spreads from 10.1 to 12.8 nA and the mean step from 9.41 to 10.38 nA (sigma 2.7%, mostly MNB and MPC); the step row is judged without mismatch.

Vds - Vdsat at full code, from the device probes that the headroom bench is to take (run with `--schematic` on a scratch copy with tia_dac placed in tia_core), is at least 583 mV for the units, 297 mV for the reference diode, 138 mV for MNA and 348 mV for MNB at every corner. The switches drop at most 6 mV. At code zero the dump sits at 0.42 V at slow_cold, which leaves the units 489 mV (a scratch deck of dac's circuit with the same probes).

On that scratch copy, with the DAC at code zero, ac and noise at tt gave bw_a 45.955 MHz and noise_c 0.16442 pA/rtHz, against 45.974 MHz and 0.16437 pA/rtHz without the DAC.

## Noise stretch

The stretch of 0.5 is not reached. The units alone give about 0.62 of the shot noise, which is channel noise at gm/Id near 7.6 (a lone unit's idid term is 0.66 of sqrt(2qI) at 100 kHz at tt), and the reference adds 0.26 in power. Reaching 0.5 needs gm/Id near 3, that is, units about three times longer at the same width, and the unit array would then take most of the area budget by itself.

## Area

The units share their gate and source, so each polarity of the array can be drawn as active strips under one poly plate, at a pitch of 0.41 um (0.2 um strip, 0.21 um space) and 81 um long. The estimate from the devices:

| Part | um2 |
|---|---|
| 64 units on vgd and 35 on vgr, 99 x 0.41 um x 81 um | 3300 |
| CF, 63.2 um square | 3990 |
| RF, five 67.6 um segments of 0.5 um at a 1.5 um pitch | 530 |
| MNA, MNB, MPC, MPD, MBY, MDD and twelve switches | 350 |
| Total | 8170 |

That is 0.0082 mm2 side by side. CF is Metal5 to TopMetal1 and can sit over the unit array, which brings the footprint to about 0.005 mm2.

## Integration

The instance in tia_core is `xdac VDD VSS vbp IIN d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd byp tia_dac`. The schematic is typed out by scripts/dac_schematic.tcl, one instance per unit so that each unit takes its own mismatch draw.
