# Cf_B and the capacitance of the rhigh string

Rf_B's string of ten rhigh units is a distributed RC line to the substrate. For a line that is short against the signal wavelength the transfer admittance is 1/R (1 - sRC/6), so the string acts as a negative capacitance across Rf_B. An AC run of the bare string at 100 kHz (out driven, inn held at VCM) gave -12.2 fF of transfer capacitance at every corner. A single unit (Rf_A) has its capacitance only at its two ends and showed -0.02 fF.

A Cf_B drawn for 0.145 pF would therefore leave the network near 0.13 pF. We sized both caps on the measured transfer capacitance of the whole tia_fbnet instead. Cf_B is drawn at 10.25 um square and gives 0.145 pF at tt, and Cf_A at 18.35 um square gives 0.501 pF.
