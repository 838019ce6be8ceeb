`timescale 1ns / 1ps

module comparator_edge_tb;

  real i_d = 0.0;
  real v_od;
  logic clk = 1'b0, test = 1'b0;
  logic q;

  rx_model model (
      .i_d(i_d), .clk(clk), .test(test), .swap(1'b0), .dac_en(1'b0), .dac(4'd0), .v_od(v_od), .q(q)
  );

  always @(q) $display("change %0.3f %b", $realtime, q);

  // the input changes sign between the falling edges, and clk rises once in each half
  initial begin
    #0.5 test = 1'b1;
    i_d = 1e-6;
    #19.5 clk = 1'b1;
    #10 clk = 1'b0;
    #2 i_d = -1e-6;
    #8 clk = 1'b1;
    #10 clk = 1'b0;
    #10 $display("edge_done");
    $finish;
  end

endmodule
