# tia_bias: start-up was slowest at ramps between 30 us and 300 us

The startup bench used to run a 1 us and a 100 us supply ramp. At ss, 1.08 V and 85 C a 50 us ramp took 16.8 us against 13.7 us for 100 us, so the bench now runs six ramps (1, 10, 30, 50, 100 and 300 us, each from zero with the ADC clock held and 40 us longer than its ramp) and reports the slowest as t_ready_us. It takes 46 s at slow_cold (`time signoff sim signoff/tia.toml startup --corner slow_cold`).

The slow ramps fail in two ways. For ramps of 100 us and more, OUT tracks the supply, so it is only within 5 mV at t90 if vref moves by less than about 40 mV per volt of supply. For ramps of 30 us to 50 us, tia_vcmbuf's bypass switch MS opens 4 us to 16 us after vbp comes up, while the supply is still rising. vref then still has tens of mV to go, and VCM follows it through the 800 kOhm, 8 pF filter, whose time constant is near 10 us with wcs passives.

## Results

t_ready_us and the ramp that set it, from `signoff sim signoff/tia.toml startup --corner tt,slow_cold,fast_hot` and `signoff sim signoff/crossings.toml startup --corner slow_hot,fast_hot_low,ff_wcs,ss_bcs,fast_cold`. Before is the previous schematic with the new bench.

| Corner | Before (us) | Ramp (us) | Now (us) | Ramp (us) |
|---|---|---|---|---|
| tt | 9.65 | 50 | 7.15 | 50 |
| slow_cold | 8.94 | 300 | 2.04 | 1 |
| fast_hot | 15.95 | 300 | 5.15 | 30 |
| slow_hot | 16.81 | 50 | 15.31 | 50 |
| fast_hot_low | 18.35 | 300 | 7.29 | 30 |
| ff_wcs | 25.89 | 300 | 18.35 | 30 |
| ss_bcs | 5.00 | 100 | 3.89 | 100 |
| fast_cold | 5.51 | 30 | 1.25 | 30 |

The slowest ramps gained most from the lower supply sensitivity of vref (see the note on it). The 300 us ramp now rests by t90 at every corner, and the 100 us ramp takes at most 10.5 us (slow_hot). tt, slow_cold and fast_hot are inside the 10 us budget. slow_hot and ff_wcs, both hot at 1.08 V with wcs passives, are not. They are set by MS.

## What is left

A run of the startup deck at ff_wcs with only the 30 us ramp, saving vref, the filter node inp and byp, shows the sequence. byp falls at 15 us to 18 us, when VDD is 0.54 V to 0.65 V. vref is then 0.328 V to 0.357 V against its final 0.375 V. At t90 (27 us) vref is within 3 mV, but the filter node still lags by 31 mV and needs another 18 us to come within 5 mV. At 0.6 V the supply is well below what the cascoded multiplier needs to regulate (MP1's Vsg, MN4's saturation voltage and d2 come to about 0.9 V), so the bias alone cannot close this. The bypass needs to stay closed until the supply is near its final level, which is a change to tia_vcmbuf.
