# ADC sampling switch resistance at mid-rail

The first transmission gate for the ADC load (NMOS 10u, PMOS 20u, both l=0.5u) peaked at 1.5 kOhm near 0.6 V at slow_cold. At 1.08 V and -40 C neither half has much overdrive there, because the NMOS source is already 0.6 V up and the PMOS sees only 0.6 V of Vsg. Shorter channels did not help (l=0.13u gave 3.9 kOhm at 0.5 V, since the short-channel thresholds are higher), and l=2u was worse everywhere.

We kept l=0.5u and doubled both widths (NMOS 20u ng=4, PMOS 40u ng=8). benches/adc_switch.sp now gives a worst case of 723 Ohm at 0.64 V at slow_cold, so the 2 pF settles with a time constant below 2 ns.

Note that `ln` can't be used as a parameter name in ngspice, because it is the natural logarithm. The first sweep deck failed on that with a misleading "Undefined parameter [l]" inside the kit's MOS models.
