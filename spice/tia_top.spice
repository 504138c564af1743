* anklet-tia top level, written by hand

.include tia_rangectl.spice

* tia_core wires the blocks and brings out both loops, so the stability
* benches can open them: FBOUT is tia_fbnet's output terminal (the amplifier
* drives OUT) and VCMFB is the follower's inverting input. tia_top closes both.
.subckt tia_core VDD VSS IIN OUT FBOUT VCM VCMFB RANGE
xbias VDD VSS vbp vref tia_bias
xvcm VDD VSS vbp vref VCM VCMFB tia_vcmbuf
xamp VDD VSS vbp VCM IIN OUT sel_a sel_a_n tia_opamp
xfb VDD VSS IIN FBOUT sel_a sel_a_n sel_b sel_b_n tia_fbnet
xctl VDD VSS RANGE sel_a sel_a_n sel_b sel_b_n tia_rangectl

* estimated wire loads between the blocks
xcw_vbp vbp VSS cparasitic C=40f
xcw_vcm VCM VSS cparasitic C=15f
xcw_sel_a sel_a VSS cparasitic C=10f
xcw_sel_a_n sel_a_n VSS cparasitic C=10f
xcw_sel_b sel_b VSS cparasitic C=10f
xcw_sel_b_n sel_b_n VSS cparasitic C=10f
xcw_out OUT VSS cparasitic C=20f
.ends

.subckt tia_top VDD VSS IIN OUT RANGE
xcore VDD VSS IIN OUT OUT vcm vcm RANGE tia_core
.ends
