# Leakage noise of IIN's power-down switch

**Seen.** With range C in place and IIN held to VSS in power-down by one NMOS (10u/1u, gate on pd), `signoff sim signoff/tia.toml noise --corner fast_hot --schematic --samples 0` gave 0.290 pA/rtHz for range C at 100 kHz, against the row's 0.25. Range C gave 0.164 pA/rtHz at tt. A .noise run of the same deck with per-device contributions put the switch first at OUT: 117 nV/rtHz of a total 191 nV/rtHz, more than Rf_C itself. Its drain current noise (the leakage of a device at Vgs = 0, 85 C, ff) and its gate current noise both reach IIN, where range C reads every femtoamp as 0.65 MOhm of output.

**Cause.** An off switch from IIN to VSS carries the subthreshold current set by VCM across it. At a fixed on-resistance (40 uA at under 50 mV) W/L is fixed, so a longer device does not help much.

**Fix.** The switch is now two devices in series (10u/0.5u each), and while the IP runs their middle node is held at VCM by a small NMOS on pd_n. The upper device then has only the amplifier's input offset across it, so its channel carries nothing and its conductance noise is a few femtoamps; the lower one leaks from the VCM node, which the follower holds. In power-down pd_n opens the holder and both devices conduct.

| Run (schematic, noise, range C at 100 kHz) | Before | After |
|---|---|---|
| fast_hot, in_c_pa | 0.290 | 0.227 |
| fast_hot, in_b_pa (range B, 1 MHz) | 0.683 | 0.659 |

`signoff sim signoff/tia.toml pd --corner slow_cold --schematic --samples 0` gives pd_iin -14.2 mV with the split switch (-12.7 mV with the single one), well inside the -50 mV row.

What remains at fast_hot is Rf_C's own thermal noise (about 0.17 pA/rtHz at 0.65 MOhm and 85 C) and VCM's noise times the noise gain: the bias's PMOS flicker noise and the VCM filter resistor's thermal noise each add about 50 nV/rtHz at OUT. Range C keeps about 9% of margin there.
