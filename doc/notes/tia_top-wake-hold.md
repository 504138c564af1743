# Lit wake

**Seen.** With the power-down switches on pd, which follows EN at once, a photodiode lit at 40 uA in range A across EN's rise pulled IIN far below VSS. A scratch copy of the pd deck with EN low from 0.5 us to 3 us, the light on throughout and the switches on their own source (schematic transistors) gave a lowest IIN of -349 mV and a lowest OUT of -291 mV at tt when the switches let go with EN's rise, and -415 mV and -365 mV at slow_cold. The pd bench did not see it, because it turned the light off 1 us before EN rose and read IIN only while EN was low.

**Cause.** EN's rise opened the switches while the bias was still starting. The bias conducts about 0.4 us after EN at tt, and the core's gate filters, M7's above all (60 kOhm into M7's gate and Cg7), follow it with their own time constant. Until M7 can source current, nothing holds IIN up against the photocurrent, and 40 uA takes 1.5 pF down by 27 mV a nanosecond.

**Fix.** The switches on IIN and OUT now follow shunt, a new output of tia_ctl, which rises with EN's fall but falls only once both EN and ready are high. The bias's ready_n comes from a timer in tia_bias (see its schematic): in power-down its node is held at VDD, and once the bias runs a copy of Iu/80 empties a 0.49 pF capacitor until the node passes the threshold of the NOR gate in tia_ctl that it drives. pd itself still follows EN, so the bias starts at once. While shunt holds, the amplifier drives OUT against its switch toward VDD, and on release Rf carries that back into IIN, so IIN rises to VCM instead of falling.

**How long to hold.** The same scratch deck with the release delayed by a fixed time after EN's rise gave at tt:

| Release after EN's rise | Lowest IIN, range A | Lowest IIN, range C |
|---|---|---|
| 0 | -349 mV | -54.5 mV |
| 1.0 us | -21.6 mV | |
| 2.0 us | -17.1 mV (the level while held) | -11.5 mV |

The first timer released at 1.02 us at tt and 0.50 us at fast_hot, and the pd bench (`signoff sim signoff/tia.toml pd --corner CORNER --schematic`) gave -23.3 mV and -23.8 mV. Scratch copies with a smaller timer capacitor showed how steep the edge is: a release at 0.71 us gave -174 mV at tt, and one at 0.36 us gave -59.5 mV at fast_hot. The timer now holds about twice as long. Releases at 0.46, 0.56 and 0.41 of the present times at tt, slow_cold and fast_hot have been run (1.02 us at tt and 0.50 us at fast_hot above, and 2.56 us at slow_cold on the extracted core, which gave -29.7 mV), so a timer that runs early by 40% still lets go past the edge. The planted fault with a tenth of the capacitor releases at 0.75, 1.83 and 0.41 us and gives -149 mV at tt and -323 mV at slow_cold (the fault's runs in the CI run of 27a7a65); at fast_hot the core comes up fast enough that even 0.41 us gives -19.8 mV.

**Figures** (`signoff run signoff/tia.toml` in the CI run of 27a7a65, extracted core):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ready after EN's rise (us) | 2.20 | 4.55 | 1.22 |
| lowest IIN, ranges A and C (mV) | -16.9 | -14.1 | -19.7 |
| lowest OUT (mV) | -3.25 | -2.56 | -3.59 |
| wake, dark, from a long power-down (us) | 2.30 | 4.70 | 1.30 |

The lowest IIN is now the level that the switch itself holds with the light on, not a release transient. The wake grew by the hold, from 1.40, 2.40 and 1.00 us, and stays far inside its 20 us. At power-up the timer's node rises with the supply through its capacitor to VDD, so the switches hold there too, and the start-up bench's slowest ramp takes 2.10, 4.63 and 0.62 us (1.27, 2.22 and 0.38 us before).

While shunt holds, OUT sits near VDD, not at VSS, because the switch on OUT (2u/0.5u) can't sink M7's current. A converter that samples during the first microseconds after EN's rise reads full scale.
