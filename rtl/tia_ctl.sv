// Control logic of the TIA. It decodes range1 and range0 into three make-before-break
// enables of the feedback gates: an enable turns on at once when its range is asked for, and
// turns off only after the asked-for enable has been read back high through two inverters
// from its driven net. en low turns every enable and every DAC bit off and raises pd. shunt,
// which holds IIN and OUT at VSS, rises with pd but falls only once the bias reports ready
// (ready_n low) after en rises. The whole path is built from kit cells so that synthesis keeps the loops
// and the read-back delay.

`timescale 1ns / 1ps

module tia_ctl (
    input  logic range1,
    input  logic range0,
    input  logic dark5,
    input  logic dark4,
    input  logic dark3,
    input  logic dark2,
    input  logic dark1,
    input  logic dark0,
    input  logic en,
    input  logic ready_n,
    output logic sel_a,
    output logic sel_a_n,
    output logic sel_b,
    output logic sel_b_n,
    output logic sel_c,
    output logic sel_c_n,
    output logic d5,
    output logic d4,
    output logic d3,
    output logic d2,
    output logic d1,
    output logic d0,
    output logic d5_n,
    output logic d4_n,
    output logic d3_n,
    output logic d2_n,
    output logic d1_n,
    output logic d0_n,
    output logic pd,
    output logic pd_n,
    output logic shunt,
    output logic shunt_n
);

  logic range1_n, range1_p, range0_n, range0_p, en_n, en_p;
  logic req_a, req_b, req_c, req_a_n, req_b_n, req_c_n;
  logic ready_a_n, ready_b_n, ready_c_n, hold_a_n, hold_b_n, hold_c_n;
  logic enable_a, enable_b, enable_c, enable_a_n, enable_b_n, enable_c_n;
  logic sel_a_late, sel_a_late_n, sel_b_late, sel_b_late_n, sel_c_late, sel_c_late_n;
  logic awake;

  // Input buffers
  sg13g2_inv_1 u_range1_n (.Y(range1_n), .A(range1));
  sg13g2_inv_1 u_range1_p (.Y(range1_p), .A(range1_n));
  sg13g2_inv_1 u_range0_n (.Y(range0_n), .A(range0));
  sg13g2_inv_1 u_range0_p (.Y(range0_p), .A(range0_n));
  sg13g2_inv_2 u_en_n (.Y(en_n), .A(en));
  sg13g2_inv_4 u_en_p (.Y(en_p), .A(en_n));

  // Decode: 00 range A, 01 range B, 1x range C, nothing while en is low
  sg13g2_nor3_1 u_req_a (.Y(req_a), .A(range1_p), .B(range0_p), .C(en_n));
  sg13g2_nor3_1 u_req_b (.Y(req_b), .A(range1_p), .B(range0_n), .C(en_n));
  sg13g2_nor2_1 u_req_c (.Y(req_c), .A(range1_n), .B(en_n));

  // The enables see each request one inverter later than the ready terms do, so a
  // request that drops just as its enable is read back has already released the hold
  // of the others before it stops holding its own enable.
  sg13g2_inv_1 u_req_a_n (.Y(req_a_n), .A(req_a));
  sg13g2_inv_1 u_req_b_n (.Y(req_b_n), .A(req_b));
  sg13g2_inv_1 u_req_c_n (.Y(req_c_n), .A(req_c));

  // Asked for and read back high
  sg13g2_nand2_1 u_ready_a (.Y(ready_a_n), .A(req_a), .B(sel_a_late));
  sg13g2_nand2_1 u_ready_b (.Y(ready_b_n), .A(req_b), .B(sel_b_late));
  sg13g2_nand2_1 u_ready_c (.Y(ready_c_n), .A(req_c), .B(sel_c_late));

  // Hold an enable that is on until another range is ready
  sg13g2_nand4_1 u_hold_a (.Y(hold_a_n), .A(en_p), .B(sel_a_late), .C(ready_b_n), .D(ready_c_n));
  sg13g2_nand4_1 u_hold_b (.Y(hold_b_n), .A(en_p), .B(sel_b_late), .C(ready_a_n), .D(ready_c_n));
  sg13g2_nand4_1 u_hold_c (.Y(hold_c_n), .A(en_p), .B(sel_c_late), .C(ready_a_n), .D(ready_b_n));

  // Enables
  sg13g2_nand2_1 u_enable_a (.Y(enable_a), .A(req_a_n), .B(hold_a_n));
  sg13g2_nand2_1 u_enable_b (.Y(enable_b), .A(req_b_n), .B(hold_b_n));
  sg13g2_nand2_1 u_enable_c (.Y(enable_c), .A(req_c_n), .B(hold_c_n));

  // Range A drivers
  sg13g2_inv_8 u_drive_a_n (.Y(sel_a_n), .A(enable_a));
  sg13g2_inv_2 u_predrive_a (.Y(enable_a_n), .A(enable_a));
  sg13g2_inv_8 u_drive_a (.Y(sel_a), .A(enable_a_n));

  // Range B drivers
  sg13g2_inv_8 u_drive_b_n (.Y(sel_b_n), .A(enable_b));
  sg13g2_inv_2 u_predrive_b (.Y(enable_b_n), .A(enable_b));
  sg13g2_inv_8 u_drive_b (.Y(sel_b), .A(enable_b_n));

  // Range C drivers
  sg13g2_inv_8 u_drive_c_n (.Y(sel_c_n), .A(enable_c));
  sg13g2_inv_2 u_predrive_c (.Y(enable_c_n), .A(enable_c));
  sg13g2_inv_8 u_drive_c (.Y(sel_c), .A(enable_c_n));

  // Read-back from the driven nets
  sg13g2_inv_1 u_late_a_n (.Y(sel_a_late_n), .A(sel_a));
  sg13g2_inv_1 u_late_a (.Y(sel_a_late), .A(sel_a_late_n));
  sg13g2_inv_1 u_late_b_n (.Y(sel_b_late_n), .A(sel_b));
  sg13g2_inv_1 u_late_b (.Y(sel_b_late), .A(sel_b_late_n));
  sg13g2_inv_1 u_late_c_n (.Y(sel_c_late_n), .A(sel_c));
  sg13g2_inv_1 u_late_c (.Y(sel_c_late), .A(sel_c_late_n));

  // DAC bits, off while en is low
  sg13g2_nand2_1 u_d5_n (.Y(d5_n), .A(dark5), .B(en_p));
  sg13g2_nand2_1 u_d4_n (.Y(d4_n), .A(dark4), .B(en_p));
  sg13g2_nand2_1 u_d3_n (.Y(d3_n), .A(dark3), .B(en_p));
  sg13g2_nand2_1 u_d2_n (.Y(d2_n), .A(dark2), .B(en_p));
  sg13g2_nand2_1 u_d1_n (.Y(d1_n), .A(dark1), .B(en_p));
  sg13g2_nand2_1 u_d0_n (.Y(d0_n), .A(dark0), .B(en_p));
  sg13g2_inv_1 u_d5 (.Y(d5), .A(d5_n));
  sg13g2_inv_1 u_d4 (.Y(d4), .A(d4_n));
  sg13g2_inv_1 u_d3 (.Y(d3), .A(d3_n));
  sg13g2_inv_1 u_d2 (.Y(d2), .A(d2_n));
  sg13g2_inv_1 u_d1 (.Y(d1), .A(d1_n));
  sg13g2_inv_1 u_d0 (.Y(d0), .A(d0_n));

  // Power-down drivers
  sg13g2_inv_4 u_pd (.Y(pd), .A(en_p));
  sg13g2_inv_4 u_pd_n (.Y(pd_n), .A(en_n));

  // IIN and OUT switch drivers: held on after en rises until the bias is ready.
  // ready_n is the bias's timer node itself, a slow ramp that is low in DC, and
  // goes into one gate level with en_p, so that an operating point's stepping
  // settles shunt as early as pd.
  sg13g2_nor2_1 u_awake (.Y(awake), .A(en_n), .B(ready_n));
  sg13g2_inv_4 u_shunt (.Y(shunt), .A(awake));
  sg13g2_inv_2 u_shunt_n (.Y(shunt_n), .A(shunt));

endmodule
