`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic q = 1'b0;
  logic test, swap, dac_en, busy, done, pass;
  logic [3:0] dac, code;

  selftest_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .force_en(force_en),
      .force_code(force_code),
      .q(q),
      .test(test),
      .swap(swap),
      .dac(dac),
      .dac_en(dac_en),
      .busy(busy),
      .done(done),
      .pass(pass),
      .code(code)
  );

  int unknowns = 0;
  int low_misses = 0;

  task automatic count(input string when);
    logic [13:0] outputs;
    outputs = {test, swap, dac, dac_en, busy, done, pass, code};
    for (int i = 0; i < 14; i++) begin
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("MISS %s: output bit %0d unknown", when, i);
      end
    end
    if (outputs !== 14'd0) begin
      low_misses++;
      $display("MISS %s: outputs %b, not all low", when, outputs);
    end
  endtask

  initial begin
    // asserted before any clock edge, then held over clock edges
    // rst_n falls from unknown at time 0, since an rtl flop with asynchronous reset acts on its edge
    rst_n = 1'b0;
    #1 count("reset before a clock edge");
    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    count("reset over clock edges");

    // released into idle with every input still known
    rst_n = 1'b1;
    repeat (4) begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end
    count("idle after reset");

    $display("summary: %0d unknown output bits, %0d samples not low", unknowns, low_misses);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_not_low = %0d", low_misses);
    $finish;
  end

endmodule
