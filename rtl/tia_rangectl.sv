// Range control of the two-range TIA. It decodes range_select (0 selects range A) into the
// enables of the two feedback gates with make-before-break, so the feedback loop never opens
// during a change. Each enable turns on at once and turns off only after the other enable has
// been read back high through two inverters from its driven net. The whole path is built from
// kit cells so that synthesis keeps the cross-coupled pair and the read-back delay.

`timescale 1ns / 1ps

module tia_rangectl (
    input  logic range_select,
    output logic sel_a,
    output logic sel_a_n,
    output logic sel_b,
    output logic sel_b_n
);

  logic range_n, range_p;
  logic enable_a, enable_a_n, enable_b, enable_b_n;
  logic sel_a_late, sel_a_late_n, sel_b_late, sel_b_late_n;

  // Input buffer
  sg13g2_inv_1 u_range_n (.Y(range_n), .A(range_select));
  sg13g2_inv_1 u_range_p (.Y(range_p), .A(range_n));

  // Cross-coupled enables
  sg13g2_nand2_1 u_nand_a (.Y(enable_a), .A(range_p), .B(sel_b_late));
  sg13g2_nand2_1 u_nand_b (.Y(enable_b), .A(range_n), .B(sel_a_late));

  // Range A drivers
  sg13g2_inv_8 u_drive_a_n (.Y(sel_a_n), .A(enable_a));
  sg13g2_inv_2 u_predrive_a (.Y(enable_a_n), .A(enable_a));
  sg13g2_inv_8 u_drive_a (.Y(sel_a), .A(enable_a_n));

  // Range B drivers
  sg13g2_inv_8 u_drive_b_n (.Y(sel_b_n), .A(enable_b));
  sg13g2_inv_2 u_predrive_b (.Y(enable_b_n), .A(enable_b));
  sg13g2_inv_8 u_drive_b (.Y(sel_b), .A(enable_b_n));

  // Read-back from the driven nets
  sg13g2_inv_1 u_late_a_n (.Y(sel_a_late_n), .A(sel_a));
  sg13g2_inv_1 u_late_a (.Y(sel_a_late), .A(sel_a_late_n));
  sg13g2_inv_1 u_late_b_n (.Y(sel_b_late_n), .A(sel_b));
  sg13g2_inv_1 u_late_b (.Y(sel_b_late), .A(sel_b_late_n));

endmodule
