# Output coupling into the bias line

The first stb run at tt gave range B a loop-gain phase that rose by about 300 degrees between 0.4 and 6 MHz, and at full scale a resonance near 0.9 MHz where |T| jumped to 1100. The margin read off the principal phase was 75 degrees, but the unwrapped phase showed right-half-plane poles in the opened loop. The cause is M7's Cgd (about 0.3 pF on a 900 um device), which couples OUT onto vbp. vbp is a 5 kOhm node with about 8 pF of gates, so OUT moves the tail M5 and M7 itself, a local loop with a gain above one near 1 MHz. Range A hid it behind its larger compensation.

These runs used an ideal 10 uA source into a unit diode in place of tia_bias. We now feed M7's gate through two rhigh units (20 kOhm) with 3 pF of cap_cmim to VDD. With that, stb at tt gives 80.4 degrees in range A and 83.1 degrees in range B, both at zero and full-scale input, and the phase falls monotonically. An ideal 50 pF on vbp did the same, which confirmed the path. The real tia_bias then showed the same fault in a stronger form; that fix is in the note on the bias line inside the multiplier loop.
