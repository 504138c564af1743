* anklet-tia top level on the Verilog-A model: the range control's gates drive its enables
.include ../../spice/tia_rangectl.spice

.subckt tia_top VDD VSS IIN OUT RANGE
xctl VDD VSS RANGE sel_a sel_a_n sel_b sel_b_n tia_rangectl
namp VDD VSS IIN OUT sel_a sel_b tiamod
.ends
