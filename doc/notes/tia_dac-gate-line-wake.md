# Gate line settling after power-up and wake

A transient of the whole IP showed tia_dac's gate line still settling 28 us after power-up, with vgd at 1.067 V at 2 us and 0.603 V at 29.3 us. benches/dac_wake.sp now reproduces this at block level. It runs tia_bias, tia_vcmbuf and tia_dac on transistors with iout held at VCM and the DAC at full code, ramps the supply from zero over 1 us, and takes EN low from 30 us to 35 us through the control's own cells. It prints the time from the supply reaching 90% (dac_settle_power_us) and from pd falling (dac_settle_wake_us) until the full-code current stays within 0.5 LSB of its operating-point level. A window that ends outside that band prints its length with dac_settle_power_ok or dac_settle_wake_ok at 0.

## Cause

The line starts near VDD after either event. CF ties it to VDD during the ramp, and in power-down the units' gates float up. It must then come down by about 0.6 V, and only MNB's reference current pulls it. That is 0.35 uA at tt and 0.18 uA at slow_cold into about 18 pF (the 65 units, CF and the 35 diode units), which takes 30 us to 60 us. MBY did not help much. It is an NMOS whose source sits near the line, about VDD - 0.6 V, so it hardly conducts. Even with RF shorted, the diode's own transconductance (2.66 uS at tt) into 18 pF leaves a time constant of about 7 us, too slow to reach 0.5 LSB (about 1 mV on the line) within 20 us.

## Fix

For a short time after power-up and after each wake, called boost, the reference diode is opened and a buffer drives the line:

- MSA and MSB move the diode's gates (node vgm) from vgr onto the line, so that the diode's drain vgr becomes a high-impedance node between MR and MNB.
- An NMOS-input buffer (MIA, MIB, PMOS mirror MLA and MLB, tails MOTA and MOTB of eight MNA fingers each, Iu/2 in all) copies vgr onto the line. The loop runs from the line through the diode's transconductance and RF back to vgr, and the line ends within the buffer's offset of the diode's own level. RDG degenerates the pair to a few uS. Without it the loop rang for several cycles at tt, because vgr is driven to a rail while the line slews and takes a few hundred ns to come back.
- MOA, MOBN and MOBP disconnect the buffer's output from the line outside boost. Without them the mirror's and the pair's off leakage reached the line, 3 nA at fast_hot, which moved it by 4 mV. With them the line's operating point at fast_hot is 0.6768 V, as it was before the fix (0.67686 V).
- A local timer sets the length of boost. MTM (w=0.5u, l=20u from vbp) charges CTM (0.6 pF), MTR discharges it while pd is high, and three inverters give a sharp end. Boost lasts about 9 us at tt, 4.7 us at fast_hot and longer at slow_cold.
- MPU holds the line at VDD in power-down, because the diode is open then and nothing else pulls the line up. Without MPU the units conducted in power-down and 10 nA reached iout at fast_hot.

MBY is removed. byp is no longer used inside tia_dac, because the boost must end long before the bypass timer does (see below). The port is kept.

## Results

Settling from benches/dac_wake.sp, `signoff sim build/dac.toml dac_wake --corner C --schematic --samples 0 -j 1` on a private copy of signoff/tia.toml with the dac_wake bench added. "Before" is the schematic of the merge commit 77692ed, "after" is this branch.

| Figure | tt before | tt after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| dac_settle_power_us | not settled, 11.8 LSB off at 29 us | 11.0 | not settled, 55.4 LSB off | not settled, 2.48 LSB off | not settled, 2.29 LSB off | 24.9 |
| dac_settle_wake_us | not settled, 0.96 LSB off at 40 us | 11.3 | not settled, 4.16 LSB off | not settled, 1.72 LSB off | 21.5 | 25.8 |

At tt the margin is thin. The current sits 0.62 LSB low at the end of boost and 0.49 LSB low at 12 us (a waveform dump of the same deck), so the figure marks where the slow relaxation described below crosses the band. The DAC rows are unchanged within a few tenths of a percent (`signoff sim build/dac.toml dac` and `dac_noise` at each corner, `--samples 30` at tt for dac_dnl); the design note holds the figures.

## What is left

The 20 us target is met at tt but not at slow_cold and fast_hot. During boost the buffer supplies the line's gate current, so the line sits at the diode's own level. Once boost ends, that current flows through RF again and the line moves by RF times the gate current. With the simulator's rshunt the line sits 4.2 mV below vgr at slow_cold and 2.1 mV above it at fast_hot (operating points of dac_wake), and the diode's own level moves the other way, so the two states differ by about 5 mV at both corners and almost nothing at tt. That is 1.5 to 2.5 LSB, and it relaxes with the filter's time constant of 14 us to 22 us. The drop is set by the filter, so no choice of boost length removes it. Removing it needs the line's gate current to be known during boost, for example from a replica of the units' gates, or a filter whose resistor carries no DC.
