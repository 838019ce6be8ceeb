`timescale 1ns / 1ps

module lim_tb;

  real i_d = 0.0;
  real v_od, v_line;
  logic q;

  rx_model #(.STEP_NS(0.02)) model (
      .i_d(i_d), .clk(1'b0), .test(1'b0), .swap(1'b0), .dac_en(1'b0), .dac(4'd0), .v_od(v_od), .q(q),
      .v_line(v_line)
  );

  initial begin
    model.noise_scale = 0.0;
    #1 $display("rest %.9e %.9e", v_od, v_line);
    i_d = 20e-6;
    #2 $display("high %.9e %.9e", v_od, v_line);
    i_d = -20e-6;
    #2 $display("low %.9e %.9e", v_od, v_line);
    $display("lim_done");
    $finish;
  end

endmodule
