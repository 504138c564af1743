# Bias line inside the multiplier loop

With the first tia_bias, vbp was the diode of the beta multiplier itself. stb at tt then showed a loop-gain phase of -28 degrees at 10 kHz in range A, and in range B a resonance near 1 MHz (|T| of 3900) with the phase rising through crossover, the mark of right-half-plane poles in the opened loop. An ideal current source in place of tia_bias gave a clean loop gain (77 and 80 degrees), and an ideal follower in place of tia_vcmbuf did not, which put the fault in the bias. The multiplier node has a high impedance because of its own positive feedback, and OUT couples onto it through the gate capacitance of the core amplifier's large PMOS devices.

We now take vbp from a copy of Iu outside the loop: MN5 (a copy of MN1) with the cascode MN6 sinks Iu from a separate diode MP4, and the multiplier runs on its own node vbm. This costs 10 uA. stb at tt then gives 77.9 degrees in range A and 80.5 degrees in range B with the phase falling monotonically.
