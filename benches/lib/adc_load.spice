* SAR ADC input stand-in: transmission-gate sampling switch into 2 pF, reset switch across the 2 pF

* Sampling switch
* The NMOS alone stops conducting near 0.45 V at slow_cold, so the PMOS carries the top of the
* range. l=0.5u keeps the thresholds off their short-channel roll-off, and the widths put the
* worst Ron (near 0.6 V) under 1 kOhm at slow_cold.
.subckt adc_switch VDD VSS a b on on_n
XMN a on b VSS sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMP a on_n b VDD sg13_lv_pmos w=40u l=0.5u ng=8 m=1
.ends adc_switch

.subckt adc_load VDD VSS in track reset

* Track phases
Xtrack_n track_n track VDD VSS sg13g2_inv_1
Xtrack_p track_p track_n VDD VSS sg13g2_inv_4
Xtrack_m track_m track_p VDD VSS sg13g2_inv_4

* Reset phase
Xreset_n reset_n reset VDD VSS sg13g2_inv_1
Xreset_p reset_p reset_n VDD VSS sg13g2_inv_4

Xswitch VDD VSS in samp track_p track_m adc_switch

XMR samp reset_p VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1

* Sampling capacitor, 2.0 pF with the plate perimeter
XCS samp VSS cap_cmim w=36.45e-6 l=36.45e-6 m=1
XCW samp VSS cparasitic C=20f

.ends adc_load
