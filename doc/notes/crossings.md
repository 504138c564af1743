# Crossings of the supply, temperature and process ranges

The locked corners take process, supply and temperature together (slow with cold and low supply, fast with hot and high supply). We also ran every block at five crossings that the specification's ranges allow. They are the corners of `signoff/crossings.toml`:

| Corner | Process | Supply | Temperature | Passives | What it stresses |
|---|---|---|---|---|---|
| slow_hot | ss | 1.08 V | 85 C | wcs | tail headroom at the highest VCM with slow devices |
| fast_cold | ff | 1.32 V | -40 C | bcs | the fastest loop with the coldest, lowest VCM |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | damping, with fast devices and the smallest Rf Cf |
| ss_bcs | ss | 1.08 V | -40 C | bcs | slow devices carrying the largest bias currents |
| ff_wcs | ff | 1.08 V | 85 C | wcs | the mirror stack, fast devices on the smallest currents |

All figures below are on the schematic of every block (the headroom rows read devices by their schematic names). The rows are from `signoff run signoff/crossings.toml`, which CI runs, and the block figures from `signoff sim signoff/crossings.toml bias_start buf_stb opamp_ol ccx_switch adc_switch fbnet_ron dc --schematic --samples 0`.

## Rows kept in CI

| Row | Limit | slow_hot | fast_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| pm_a (deg) | at least 55 | 87.3 | 75.0 | 68.4 | 75.8 | 87.9 |
| pm_b (deg) | at least 55 | 83.6 | 76.9 | 68.7 | 73.8 | 86.9 |
| pm_a_pad, 0.26 pF pad on IIN (deg) | at least 55 | 84.3 | 71.8 | 65.7 | 72.8 | 84.9 |
| bw_a (MHz) | at least 20 | 37.7 | 56.9 | 73.7 | 55.8 | 38.3 |
| bw_b (MHz) | at least 5 | 12.8 | 20.0 | 26.9 | 20.0 | 12.7 |
| settle_a (ns) | at most 70 | 32.4 | 29.4 | 24.8 | 22.7 | 31.7 |
| pm_buf (deg) | at least 55 | 75.6 | 73.4 | 71.3 | 74.4 | 74.9 |
| startup, slowest of six ramps (us) | at most 20 | 1.73 | 0.86 | 1.28 | 1.31 | 1.12 |
| amp_headroom, least Vds - Vdsat (mV) | at least 50 | 55.3 | 77.4 | 56.3 | 65.2 | 54.3 |
| bias_mn1, Vds in kT/q | at least 5 | 9.27 | 13.8 | 7.38 | 17.4 | 6.49 |
| bias_mn2, Vds in kT/q | at least 5 | 8.35 | 13.2 | 6.74 | 16.2 | 5.86 |

The limits of pm, bw, settle, pm_buf and startup are the specification's. The headroom limits are our own: 50 mV of Vds - Vdsat for every device of the core amplifier at rest and at full scale, and 5 kT/q of Vds for the multiplier's weak-inversion pair.

## Block figures, not judged

| Figure | slow_hot | fast_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| opamp_ol, open-loop gain (dB) | 58.2 | 56.7 | 54.9 | 55.7 | 58.8 |
| opamp_ol, GBW range A / B (MHz) | 237 / 477 | 331 / 663 | 378 / 745 | 317 / 632 | 244 / 493 |
| ccx_switch, worst Ron (Ohm) | 2853 | 519 | 1682 | 2951 | 1682 |
| ccx_switch, Ron / Rz_X | 0.35 | 0.08 | 0.34 | 0.45 | 0.21 |
| adc_switch, worst Ron 0.2 V to 0.9 V (Ohm) | 564 | 200 | 325 | 723 | 325 |
| fbnet_ron, Rf_B / Rf_A with the gates | 9.999 | 9.999 | 10.00 | 10.00 | 9.999 |
| fbnet_ron, Ron of TG_A (% of U) | 1.92 | 0.45 | 1.74 | 1.22 | 1.04 |
| bias_start, vref change 1.08 V to 1.32 V (%) | 1.40 | 1.42 | 1.20 | 1.89 | 1.05 |
| bias_start, vref peaking (dB) | 0 | 0 | 0 | 0 | 0 |
| dc, Z_A (kOhm) | 11.03 | 8.70 | 6.63 | 8.77 | 10.94 |
| dc, ratio Z_B / Z_A, no mismatch | 10.00 | 10.00 | 10.00 | 10.00 | 10.00 |
| dc, output offset (mV) | 3.80 | 2.42 | 2.64 | 2.98 | 3.44 |
| dc, VCM (V) | 0.361 | 0.251 | 0.378 | 0.240 | 0.373 |

## What failed here, and what was mended

The first cut, run at these corners with `signoff sim signoff/crossings.toml headroom stb ac --schematic`, kept every row of the specification but had blocks out of their operating region:

- The first-stage mirror and its cascodes sat 17 mV to 74 mV inside triode at fast_hot_low and ff_wcs, and the amplifier's tail M5 had 10 mV of headroom at slow_hot. The mirror and tail were reworked (see the note on the stack headroom), and the least headroom over the five crossings is now 54.3 mV (ff_wcs).
- The multiplier's K device MN2 ran at 1.19 kT/q of Vds at ff_wcs and 1.61 at fast_hot_low. MN1 is now level-shifted (see the note on the pair headroom), and MN2 has at least 5.86 kT/q.
- Start-up took 15.3 us at slow_hot and 18.35 us at ff_wcs, inside the 20 us row but outside the 10 us budget, because the follower's filter bypass opened while the supply was still rising. A longer bypass timer brought both under 2 us (see the note on the bypass timer).

Each of these cases is now a row above.

## Budgets still missed at the crossings

Three figures miss the design's own budgets here while every row holds:

- The Cc_X switch's Ron reaches 0.45 of Rz_X at ss_bcs and 0.35 at slow_hot, against a budget of a third. The switch was made smaller to cut its charge kick at range changes, and the budget was set at slow_cold (0.27 there). pm_a and bw_a at these corners (75.8 and 87.3 deg, 55.8 and 37.7 MHz) show that the zero has not moved into the loop band.
- The open-loop gain is 54.9 dB to 58.8 dB against a budget of 60 dB. The ratio, which the budget protects, is 10.00 at every crossing.
- TG_A's resistance is 1.92% of U at slow_hot against a budget of 1% at slow_cold, but TG_B scales with it and the ratio holds at 9.999.

## Range C, the DAC and power-down

With range C, the DAC and power-down in place, `signoff run signoff/crossings.toml` (as CI runs it, on the commit that adds this section's figures) gains rows for range C's bandwidth, margin and settling, the DAC's full scale and step, and the pd bench's wake and IIN. It passes, 18 of 18 rows. Every block is on its schematic.

| Row | Limit | slow_hot | fast_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| pm_a (deg) | at least 55 | 86.9 | 74.6 | 68.0 | 75.3 | 87.5 |
| pm_a_pad (deg) | at least 55 | 83.9 | 71.3 | 65.3 | 72.3 | 84.4 |
| bw_c (MHz) | at least 1 | 1.47 | 2.25 | 2.94 | 2.23 | 1.49 |
| pm_c (deg) | at least 55 | 100.8 | 100.8 | 94.7 | 98.6 | 103.8 |
| settle_c (ns) | at most 2000 | 1185 | 876 | 680 | 888 | 1170 |
| dac_fs (nA) | at least 300 | 624 | 634 | 1070 | 512 | 675 |
| dac_lsb (nA) | at most 20 | 10.05 | 10.06 | 17.12 | 8.21 | 10.87 |
| wake (us) | at most 20 | 1.80 | 1.20 | 1.20 | 1.60 | 1.80 |
| pd_iin (mV) | at least -50 | -24.4 | -12.1 | -22.5 | -15.1 | -21.6 |
| amp_headroom (mV) | at least 50 | 55.3 | 77.4 | 56.6 | 65.2 | 54.3 |

The whole IP's operating point at ss_bcs needed KLU and longer iteration limits in every bench (see "Operating point at ss with bcs passives"). The DAC's own headroom probes run in headroom_dac, which `make review` runs at the locked corners only.

## What CI keeps

Every row at every crossing took 529 s of CI in the run of 3bf84fb, so CI now keeps, in `signoff/crossings.toml`, only the cases where a block stopped working when the crossings were first run, and `make crossings` runs every row at every crossing from `crossings/all.toml` outside CI. Both share the corners, cells and benches of `crossings/setup.toml`. The kept rows are the core amplifier's headroom at slow_hot, fast_hot_low and ff_wcs, the multiplier's Vds at fast_hot_low and ff_wcs, start-up at slow_hot and ff_wcs, and, at ss_bcs where the whole IP's operating point once failed, range A's bandwidth and the lowest IIN of the pd bench.

In the CI run of the commit that makes this split (`signoff run signoff/crossings.toml`, 132 s), the headroom is at least 54.3 mV (ff_wcs), MN1 and MN2 keep 6.50 and 5.87 kT/q (ff_wcs), and the slowest start-up takes 2.28 us (slow_hot). The two ss_bcs rows give no value: the ac deck's operating point of range C at full scale and the pd deck's first operating point fail in every stepping there since the ready timer went in. They are on the open list (see the note on the ready timer's operating point), and the run ends SIGNOFF OPEN.

`make crossings` (`signoff run crossings/all.toml`, 730 s for its rows) on the circuits of 27a7a65 gave these figures, all on the schematic. Every row holds at slow_hot, fast_cold, fast_hot_low and ff_wcs. At ss_bcs the first operating point of stb, buf_stb, pd and headroom fails in every stepping, and so does ac's for range C at full scale (its ranges A and B and range C at rest gave the bandwidths below before that), so every row those benches feed gives no value there and the run ends SIGNOFF FAIL. settle, dac, start-up and the wake solve at ss_bcs. Before the ready timer went in, every bench solved there.

| Row | Limit | slow_hot | fast_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| pm_a (deg) | at least 55 | 87.0 | 74.6 | 68.0 | no value | 87.5 |
| pm_b (deg) | at least 55 | 83.3 | 76.6 | 68.3 | no value | 86.5 |
| pm_a_pad (deg) | at least 55 | 83.9 | 71.3 | 65.3 | no value | 84.4 |
| pm_c (deg) | at least 55 | 100.8 | 100.8 | 94.7 | no value | 103.8 |
| bw_a (MHz) | at least 20 | 37.7 | 56.9 | 73.7 | 55.8, run void | 38.3 |
| bw_b (MHz) | at least 5 | 12.8 | 20.1 | 26.9 | 20.0, run void | 12.7 |
| bw_c (MHz) | at least 1 | 1.47 | 2.25 | 2.94 | 2.23 at rest, run void | 1.49 |
| settle_a (ns) | at most 70 | 32.4 | 29.7 | 24.9 | 29.4 | 31.7 |
| settle_c (ns) | at most 2000 | 1185 | 876 | 680 | 888 | 1170 |
| pm_buf (deg) | at least 55 | 75.6 | 73.5 | 71.3 | no value | 75.0 |
| startup (us) | at most 20 | 2.28 | 1.73 | 0.54 | 2.61 | 1.24 |
| dac_fs (nA) | at least 300 | 624 | 634 | 1070 | 512 | 676 |
| dac_lsb (nA) | at most 20 | 10.05 | 10.06 | 17.12 | 8.21 | 10.87 |
| wake (us) | at most 20 | 2.50 | 2.10 | 1.30 | 2.70 | 2.10 |
| pd_iin (mV) | at least -50 | -24.4 | -12.1 | -22.5 | no value | -21.6 |
| pd_out (mV) | at least -50 | -4.25 | -3.01 | -2.94 | no value | -2.39 |
| vcm_bypass (us), to the end of the run | at least 5 | 9.50 | 9.50 | 9.50 | no value | 9.50 |
| amp_headroom (mV) | at least 50 | 55.3 | 77.4 | 56.6 | no value | 54.3 |
| bias_mn1 (kT/q) | at least 5 | 9.27 | 13.8 | 7.38 | no value | 6.50 |
| bias_mn2 (kT/q) | at least 5 | 8.36 | 13.2 | 6.74 | no value | 5.87 |

