* anklet-tia top level on the Verilog-A model: the control's gates drive its enables, DAC bits and power-down
.include ../../spice/tia_ctl.spice

.subckt tia_top VDD VSS IIN OUT RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN
* ready_n tied low: the model's wake time constant stands for the bias start and the shunt's hold
xctl VDD VSS RANGE1 RANGE0 DARK5 DARK4 DARK3 DARK2 DARK1 DARK0 EN VSS sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n
+ d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n pd pd_n shunt shunt_n tia_ctl
namp VDD VSS IIN OUT sel_a sel_b sel_c pd d5 d4 d3 d2 d1 d0 tiamod
.ends
