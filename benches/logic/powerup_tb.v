// Range control from power-up with range_select held, every net unknown

`timescale 1ns / 1ps

module powerup_tb;

  localparam real SETTLE_NS = 20.0;

  reg range_low, range_high;
  integer states;
  wire [3:0] held_low, held_high;

  tia_rangectl low (
      .range_select(range_low),
      .sel_a(held_low[3]),
      .sel_a_n(held_low[2]),
      .sel_b(held_low[1]),
      .sel_b_n(held_low[0])
  );

  tia_rangectl high (
      .range_select(range_high),
      .sel_a(held_high[3]),
      .sel_a_n(held_high[2]),
      .sel_b(held_high[1]),
      .sel_b_n(held_high[0])
  );

  initial begin
    $sdf_annotate("tia_rangectl.sdf", low);
    $sdf_annotate("tia_rangectl.sdf", high);
    range_low = 1'b0;
    range_high = 1'b1;

    #(SETTLE_NS);
    states = $fopen("powerup.txt", "w");
    $fdisplay(states, "0 sel_a %b", held_low[3]);
    $fdisplay(states, "0 sel_a_n %b", held_low[2]);
    $fdisplay(states, "0 sel_b %b", held_low[1]);
    $fdisplay(states, "0 sel_b_n %b", held_low[0]);
    $fdisplay(states, "1 sel_a %b", held_high[3]);
    $fdisplay(states, "1 sel_a_n %b", held_high[2]);
    $fdisplay(states, "1 sel_b %b", held_high[1]);
    $fdisplay(states, "1 sel_b_n %b", held_high[0]);
    $fclose(states);
    $finish;
  end

endmodule
