`timescale 1ns / 1ps

module model_selftest_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic test, swap, dac_en, busy, done, pass, q;
  logic [3:0] dac, code;
  real v_od;
  real offset_ua, comparator_mv;

  selftest_seq sequencer (
      .clk(clk), .rst_n(rst_n), .start(start), .force_en(1'b0), .force_code(4'd0), .q(q),
      .test(test), .swap(swap), .dac(dac), .dac_en(dac_en), .busy(busy), .done(done), .pass(pass), .code(code)
  );

  rx_model chain (
      .i_d(0.0), .clk(clk), .test(test), .swap(swap), .dac_en(dac_en), .dac(dac), .v_od(v_od), .q(q)
  );

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("offset_ua=%f", offset_ua)) $fatal(1, "no +offset_ua");
    if (!$value$plusargs("comparator_mv=%f", comparator_mv)) comparator_mv = 0.0;
    #1;
    chain.offset_a = offset_ua * 1e-6;
    chain.comparator_offset_v = comparator_mv * 1e-3;
    #20 rst_n = 1'b1;
    #20 start = 1'b1;
    #20 start = 1'b0;
    wait (done === 1'b1);
    $display("code = %0d", code);
    $display("pass = %0d", pass);
    $display("c1 = %0d", sequencer.c1);
    $display("c2 = %0d", sequencer.c2);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "self-test did not finish");
  end

endmodule
