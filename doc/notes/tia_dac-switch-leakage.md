# Off switches at zero Vgs

With the off bits steered straight to VSS, an off MSk had its gate and its bit node both at 0 V and iout at VCM on the other side, so it conducted at Vgs = 0. dac gave -0.33 nA at code zero at tt (`signoff sim build/dac.toml dac --corner tt`), current drawn out of iout by six 0.3u/1u switches. It grows steeply with temperature.

We moved the dump onto a diode, MDD, which holds the off bits near 0.4 V. An off MSk then sees a negative Vgs, from iout or from its bit node, whichever is lower. That left the other side of the same fault. At full code every MDk is off, the dump carried no current and fell to 0 V, and the six MDk leaked from their on bits at Vgs = 0. At fast_hot dac gave a worst DNL of 0.22 LSB, and a scratch copy of dac that prints every step showed it at the step from code 62 to 63, 0.78 of the mean step. One more unit, MUK, now runs into the dump at every code. With it the worst DNL at fast_hot is 0.034 LSB, and the code-zero figure is -31 pA at tt and -39 pA at fast_hot, which is the 10 GOhm that the sign-off's rshunt option hangs on iout.
