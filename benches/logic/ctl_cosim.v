// Control logic under ngspice's d_cosim, with an edge log for the checker

`timescale 1ns / 1ps

`define LOG(net, name) always @(net) $fdisplay(edge_log, "%0d %s %b", $realtime * 1000, name, net);
`define START(net) $fdisplay(edge_log, "%0d %s %b", $realtime * 1000, `"net`", net);

module ctl_cosim (
    input  wire range1,
    input  wire range0,
    input  wire dark5,
    input  wire dark4,
    input  wire dark3,
    input  wire dark2,
    input  wire dark1,
    input  wire dark0,
    input  wire en,
    input  wire ready,
    input  wire slow_drive,
    output wire sel_a,
    output wire sel_a_n,
    output wire sel_b,
    output wire sel_b_n,
    output wire sel_c,
    output wire sel_c_n,
    output wire d5,
    output wire d4,
    output wire d3,
    output wire d2,
    output wire d1,
    output wire d0,
    output wire d5_n,
    output wire d4_n,
    output wire d3_n,
    output wire d2_n,
    output wire d1_n,
    output wire d0_n,
    output wire pd,
    output wire pd_n,
    output wire shunt,
    output wire shunt_n
);

  localparam real HOLD_NS = 5.0;

  integer edge_log;

  // The bias gives ready_n, its timer node; the bench drives its complement
  tia_ctl dut (.ready_n(~ready), .*);

  initial begin
    $sdf_annotate("tia_ctl.sdf", dut);
    edge_log = $fopen("logic_edges.txt", "w");
    #0.001;
    `START(range1)
    `START(range0)
    `START(en)
    `START(ready)
    `START(dark5)
    `START(dark4)
    `START(dark3)
    `START(dark2)
    `START(dark1)
    `START(dark0)
  end

  // Slow driven net
  // With slow_drive high, the asked-for range's true enable is held low for
  // HOLD_NS after a change, as a heavily loaded net would be. The old enable
  // must then stay on until that net has risen and been read back.
  always @(range1 or range0) begin
    if (slow_drive === 1'b1 && range1 === 1'b1) begin
      force dut.sel_c = 1'b0;
      #(HOLD_NS) release dut.sel_c;
    end else if (slow_drive === 1'b1 && range0 === 1'b1) begin
      force dut.sel_b = 1'b0;
      #(HOLD_NS) release dut.sel_b;
    end else if (slow_drive === 1'b1) begin
      force dut.sel_a = 1'b0;
      #(HOLD_NS) release dut.sel_a;
    end
  end

  // Edge log in ps
  `LOG(range1, "range1")
  `LOG(range0, "range0")
  `LOG(en, "en")
  `LOG(ready, "ready")
  `LOG(slow_drive, "slow_drive")
  `LOG(dark5, "dark5")
  `LOG(dark4, "dark4")
  `LOG(dark3, "dark3")
  `LOG(dark2, "dark2")
  `LOG(dark1, "dark1")
  `LOG(dark0, "dark0")
  `LOG(sel_a, "sel_a")
  `LOG(sel_a_n, "sel_a_n")
  `LOG(sel_b, "sel_b")
  `LOG(sel_b_n, "sel_b_n")
  `LOG(sel_c, "sel_c")
  `LOG(sel_c_n, "sel_c_n")
  `LOG(dut.sel_a_late, "sel_a_late")
  `LOG(dut.sel_b_late, "sel_b_late")
  `LOG(dut.sel_c_late, "sel_c_late")
  `LOG(d5, "d5")
  `LOG(d4, "d4")
  `LOG(d3, "d3")
  `LOG(d2, "d2")
  `LOG(d1, "d1")
  `LOG(d0, "d0")
  `LOG(d5_n, "d5_n")
  `LOG(d4_n, "d4_n")
  `LOG(d3_n, "d3_n")
  `LOG(d2_n, "d2_n")
  `LOG(d1_n, "d1_n")
  `LOG(d0_n, "d0_n")
  `LOG(pd, "pd")
  `LOG(pd_n, "pd_n")
  `LOG(shunt, "shunt")
  `LOG(shunt_n, "shunt_n")

endmodule
