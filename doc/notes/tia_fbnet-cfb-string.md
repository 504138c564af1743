# Cf_B and the capacitance of the rhigh string

Rf_B's string of ten rhigh units is a distributed RC line to the substrate. For a line that is short against the signal wavelength the transfer admittance is 1/R (1 - sRC/6), so the string acts as a negative capacitance across Rf_B. An AC run of the bare string at 100 kHz (out driven, inn held at VCM) gave -12.2 fF of transfer capacitance at every corner. A single unit (Rf_A) has its capacitance only at its two ends and showed -0.02 fF.

A Cf_B drawn for 0.145 pF would therefore leave the network near 0.13 pF. We sized both caps on the measured transfer capacitance of the whole tia_fbnet instead. Cf_B is drawn at 10.25 um square and gives 0.145 pF at tt, and Cf_A at 18.35 um square gives 0.501 pF.

Range A's margin and bandwidth were later re-centred with the amplifier (tia_opamp-range-a-margin.md). Cf_A is now 14.5u square and Cf_B 9.6u square. A scratch AC run of the whole tia_fbnet at 100 kHz gives 0.313 pF and 0.126 pF of transfer capacitance at tt, 0.341 pF and 0.138 pF at slow_cold, and 0.281 pF and 0.112 pF at fast_hot.
