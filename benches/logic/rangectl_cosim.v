// Range control under ngspice's d_cosim, with an edge log for the checker

`timescale 1ns / 1ps

module rangectl_cosim (
    input  wire range_select,
    input  wire slow_drive,
    output wire sel_a,
    output wire sel_a_n,
    output wire sel_b,
    output wire sel_b_n
);

  localparam real HOLD_NS = 5.0;

  integer edge_log;

  tia_rangectl dut (
      .range_select(range_select),
      .sel_a(sel_a),
      .sel_a_n(sel_a_n),
      .sel_b(sel_b),
      .sel_b_n(sel_b_n)
  );

  initial begin
    $sdf_annotate("tia_rangectl.sdf", dut);
    edge_log = $fopen("logic_edges.txt", "w");
    #0.001 $fdisplay(edge_log, "%0d range_select %b", $realtime * 1000, range_select);
  end

  // Slow driven net
  // With slow_drive high, the new range's true enable is held low for HOLD_NS
  // after a change, as a heavily loaded net would be. The old enable must then
  // stay on until that net has risen and been read back.
  always @(range_select) begin
    if (slow_drive === 1'b1 && range_select === 1'b1) begin
      force dut.sel_b = 1'b0;
      #(HOLD_NS) release dut.sel_b;
    end else if (slow_drive === 1'b1 && range_select === 1'b0) begin
      force dut.sel_a = 1'b0;
      #(HOLD_NS) release dut.sel_a;
    end
  end

  // Edge log in ps
  always @(range_select) $fdisplay(edge_log, "%0d range_select %b", $realtime * 1000, range_select);
  always @(slow_drive) $fdisplay(edge_log, "%0d slow_drive %b", $realtime * 1000, slow_drive);
  always @(sel_a) $fdisplay(edge_log, "%0d sel_a %b", $realtime * 1000, sel_a);
  always @(sel_a_n) $fdisplay(edge_log, "%0d sel_a_n %b", $realtime * 1000, sel_a_n);
  always @(sel_b) $fdisplay(edge_log, "%0d sel_b %b", $realtime * 1000, sel_b);
  always @(sel_b_n) $fdisplay(edge_log, "%0d sel_b_n %b", $realtime * 1000, sel_b_n);
  always @(dut.sel_a_late) $fdisplay(edge_log, "%0d sel_a_late %b", $realtime * 1000, dut.sel_a_late);
  always @(dut.sel_b_late) $fdisplay(edge_log, "%0d sel_b_late %b", $realtime * 1000, dut.sel_b_late);

endmodule
