# Gate line settling after power-up and wake

A transient of the whole IP (the tran bench at slow_cold, schematic) showed tia_dac's gate line still settling 28 us after power-up, with vgd at 1.067 V at 2 us and 0.603 V at 29.3 us, so a DAC code set early after power-up fell short of its level. benches/dac_wake.sp reproduces this at block level: tia_bias, tia_vcmbuf and tia_dac on transistors with iout held at VCM and the DAC at full code, the supply ramped from zero over 1 us, and EN low from 30 us to 35 us through the control's own cells. It prints the time from the supply reaching 90% (dac_settle_power_us) and from pd falling (dac_settle_wake_us) until the full-code current stays within 0.5 LSB of its operating-point level. A window that ends outside that band prints its length with dac_settle_power_ok or dac_settle_wake_ok at 0, and the error at its end in half-LSB units.

## Cause

The line starts near VDD after either event. CF ties it to VDD during the ramp, and in power-down the units' gates float up. It must then come down by about 0.6 V, and only MNB's reference current pulls it: 0.35 uA at tt and 0.18 uA at slow_cold into about 18 pF (the 65 units, CF and the 35 diode units), which takes 30 us to 60 us. MBY, the bypass of RF on byp, hardly helps. It is an NMOS whose source sits near the line, about VDD - 0.6 V, so it hardly conducts. Even with RF shorted, the diode's own transconductance (2.66 uS at tt) into 18 pF leaves a time constant of about 7 us.

## What was tried

A speed-up after power-up and after each wake: for a few microseconds set by a local timer, the reference diode's gates were moved onto the line and an NMOS-input buffer (Iu/2) copied vgr onto it, with a pull-up holding the line at VDD in power-down. On the DAC's own bench it settled in 11.0 us after power-up and 11.3 us after a wake at tt, and 24.9 and 25.8 us at fast_hot, but slow_cold still ended 2.48 and 1.72 LSB off. Once the buffer lets go, the line's gate current flows through RF again and moves the line by a few millivolts (1.5 to 2.5 LSB at slow_cold and fast_hot), which relaxes with the filter's time constant of 14 us to 22 us, so no length of the speed-up removes it. With the speed-up in place, `signoff run signoff/crossings.toml` then failed the operating point of the whole IP at ss with bcs passives in ac, stb, settle, buf_stb, pd and startup (startup's found the bias off), where the DAC as drawn here fails only buf_stb. The speed-up was therefore taken out again, and the DAC is as its design note describes.

## Where it stands

`signoff sim signoff/tia.toml dac_wake --corner CORNER --schematic --samples 0` on the DAC as it is:

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| After power-up, error at 29 us (LSB) | 11.8 | 55.4 | 2.29 |
| After a wake, error at 40 us after pd falls (LSB) | 0.96 | 4.16 | 0.08 |

The wake row runs with the DAC at zero, where the line's level does not reach IIN, and is met. A design that sets a dark code must allow for this settling, and the item is on the open list. Removing it needs a filter whose resistor carries no DC, or the line's gate current known while a speed-up drives it, for example from a replica of the units' gates.
