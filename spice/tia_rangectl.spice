* Hand-written gate netlist of rtl/tia_rangectl.sv, kit standard cells
.subckt tia_rangectl VDD VSS range_select sel_a sel_a_n sel_b sel_b_n

* Input buffer
Xu_range_n range_n range_select VDD VSS sg13g2_inv_1
Xu_range_p range_p range_n VDD VSS sg13g2_inv_1

* Cross-coupled enables
Xu_nand_a enable_a range_p sel_b_late VDD VSS sg13g2_nand2_1
Xu_nand_b enable_b range_n sel_a_late VDD VSS sg13g2_nand2_1

* Range A drivers
Xu_drive_a_n sel_a_n enable_a VDD VSS sg13g2_inv_8
Xu_predrive_a enable_a_n enable_a VDD VSS sg13g2_inv_2
Xu_drive_a sel_a enable_a_n VDD VSS sg13g2_inv_8

* Range B drivers
Xu_drive_b_n sel_b_n enable_b VDD VSS sg13g2_inv_8
Xu_predrive_b enable_b_n enable_b VDD VSS sg13g2_inv_2
Xu_drive_b sel_b enable_b_n VDD VSS sg13g2_inv_8

* Read-back from the driven nets
Xu_late_a_n sel_a_late_n sel_a VDD VSS sg13g2_inv_1
Xu_late_a sel_a_late sel_a_late_n VDD VSS sg13g2_inv_1
Xu_late_b_n sel_b_late_n sel_b VDD VSS sg13g2_inv_1
Xu_late_b sel_b_late sel_b_late_n VDD VSS sg13g2_inv_1

.ends tia_rangectl
