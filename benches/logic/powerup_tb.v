// Control logic from power-up with its inputs held, every net unknown

`timescale 1ns / 1ps

module powerup_tb;

  localparam real SETTLE_NS = 20.0;
  localparam [5:0] CODE = 6'b100110;

  integer states;
  wire [21:0] held [0:15];

  // One instance for each of range1, range0, en and ready_n, named by them in that order
  genvar held_case;
  generate
    for (held_case = 0; held_case < 16; held_case = held_case + 1) begin : case_of
      tia_ctl dut (
          .range1(held_case[3]), .range0(held_case[2]), .en(held_case[1]), .ready_n(held_case[0]),
          .dark5(CODE[5]), .dark4(CODE[4]), .dark3(CODE[3]), .dark2(CODE[2]), .dark1(CODE[1]), .dark0(CODE[0]),
          .sel_a(held[held_case][21]), .sel_a_n(held[held_case][20]),
          .sel_b(held[held_case][19]), .sel_b_n(held[held_case][18]),
          .sel_c(held[held_case][17]), .sel_c_n(held[held_case][16]),
          .d5(held[held_case][15]), .d4(held[held_case][14]), .d3(held[held_case][13]),
          .d2(held[held_case][12]), .d1(held[held_case][11]), .d0(held[held_case][10]),
          .d5_n(held[held_case][9]), .d4_n(held[held_case][8]), .d3_n(held[held_case][7]),
          .d2_n(held[held_case][6]), .d1_n(held[held_case][5]), .d0_n(held[held_case][4]),
          .pd(held[held_case][3]), .pd_n(held[held_case][2]),
          .shunt(held[held_case][1]), .shunt_n(held[held_case][0])
      );
      initial $sdf_annotate("tia_ctl.sdf", dut);
    end
  endgenerate

  integer index;

  task write_case(input integer held_index);
    begin
      $fdisplay(states, "%b sel_a %b", held_index[3:0], held[held_index][21]);
      $fdisplay(states, "%b sel_a_n %b", held_index[3:0], held[held_index][20]);
      $fdisplay(states, "%b sel_b %b", held_index[3:0], held[held_index][19]);
      $fdisplay(states, "%b sel_b_n %b", held_index[3:0], held[held_index][18]);
      $fdisplay(states, "%b sel_c %b", held_index[3:0], held[held_index][17]);
      $fdisplay(states, "%b sel_c_n %b", held_index[3:0], held[held_index][16]);
      $fdisplay(states, "%b d5 %b", held_index[3:0], held[held_index][15]);
      $fdisplay(states, "%b d4 %b", held_index[3:0], held[held_index][14]);
      $fdisplay(states, "%b d3 %b", held_index[3:0], held[held_index][13]);
      $fdisplay(states, "%b d2 %b", held_index[3:0], held[held_index][12]);
      $fdisplay(states, "%b d1 %b", held_index[3:0], held[held_index][11]);
      $fdisplay(states, "%b d0 %b", held_index[3:0], held[held_index][10]);
      $fdisplay(states, "%b d5_n %b", held_index[3:0], held[held_index][9]);
      $fdisplay(states, "%b d4_n %b", held_index[3:0], held[held_index][8]);
      $fdisplay(states, "%b d3_n %b", held_index[3:0], held[held_index][7]);
      $fdisplay(states, "%b d2_n %b", held_index[3:0], held[held_index][6]);
      $fdisplay(states, "%b d1_n %b", held_index[3:0], held[held_index][5]);
      $fdisplay(states, "%b d0_n %b", held_index[3:0], held[held_index][4]);
      $fdisplay(states, "%b pd %b", held_index[3:0], held[held_index][3]);
      $fdisplay(states, "%b pd_n %b", held_index[3:0], held[held_index][2]);
      $fdisplay(states, "%b shunt %b", held_index[3:0], held[held_index][1]);
      $fdisplay(states, "%b shunt_n %b", held_index[3:0], held[held_index][0]);
    end
  endtask

  initial begin
    #(SETTLE_NS);
    states = $fopen("powerup.txt", "w");
    for (index = 0; index < 16; index = index + 1) write_case(index);
    $fclose(states);
    $finish;
  end

endmodule
