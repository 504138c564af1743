# tia_bias: Iu followed the supply without cascodes

The first multiplier had MN2's drain on vbp and MN1's drain on its own gate. MN2's drain then moved one for one with VDD, and its DIBL moved vref by 16% from 1.0 V to 1.4 V at tt (0.44 V to 0.51 V). MN3 and MN4 now cascode the pair. MN3 is a diode on top of MN1 and biases MN4, so d2 sits at ng and both devices see the same drain voltage. Iu now moves by 1.4% (tt), 1.9% (slow_cold) and 3.9% (fast_hot) from 1.08 V to 1.32 V. What is left on vref (2.5% at tt, 4.8% at fast_hot) comes from MP3, whose drain sits at vref while MP1's sits at VDD - Vsg. A cascode on MP3 would remove it if the fast_hot spread turns out to matter.
