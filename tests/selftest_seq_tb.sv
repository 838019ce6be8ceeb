`timescale 1ns / 1ps

module selftest_seq_tb;

  localparam int WAIT = 32;
  localparam int SEQUENCE_CYCLES = WAIT + 12 * 5;
  localparam int NOISE_DIES = 400;
  localparam real LSB = 2.0;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic q = 1'b0;
  logic test, swap, dac_en, busy, done, pass;
  logic [3:0] dac, code;

  selftest_seq dut (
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

  always #5 clk = ~clk;

  // behavioural chain and comparator, currents in uA at the input
  real chain_offset = 0.0;
  real comparator_offset = 0.0;
  real noise_sigma = 0.0;
  real old_correction = 0.0;
  real correction_tau = 40.0;
  realtime test_rise = 0.0;
  int seed = 7919;
  int stuck = 0;
  bit reversed = 1'b0;

  int checks = 0;
  int failures = 0;
  int reset_unknowns = 0;

  always @(posedge test) test_rise = $realtime;

  function automatic real input_current();
    real dac_current;
    dac_current = dac_en ? (2.0 * dac - 15.0) : 0.0;
    if (reversed) dac_current = -dac_current;
    return chain_offset + dac_current
        + old_correction * $exp(-($realtime - test_rise) / correction_tau);
  endfunction

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real uniform();
    return $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  // decides while clk is low, as the transistor comparator does
  always @(negedge clk) begin : comparator_model
    real seen;
    if (test) begin
      seen = swap ? -input_current() : input_current();
      seen = seen - comparator_offset + noise_sigma * gauss();
      if (stuck == 1) q <= 1'b1;
      else if (stuck == 2) q <= 1'b0;
      else q <= seen > 0.0;
    end
  end

  // reference decisions and search, noise free
  function automatic bit order_decision(int order, int trial, real chain_os, real comp_os);
    real current;
    real seen;
    current = chain_os + 2.0 * trial - 15.0;
    seen = order ? -current : current;
    return order ? !(seen - comp_os > 0.0) : (seen - comp_os > 0.0);
  endfunction

  function automatic int reference_search(int order, real chain_os, real comp_os);
    int result;
    int trial;
    result = 0;
    for (int b = 3; b >= 0; b--) begin
      trial = result | (1 << b);
      if (!order_decision(order, trial, chain_os, comp_os)) result = trial;
    end
    return result;
  endfunction

  function automatic int reference_code(real chain_os, real comp_os);
    return (reference_search(0, chain_os, comp_os) + reference_search(1, chain_os, comp_os) + 1) / 2;
  endfunction

  function automatic bit reference_pass(real chain_os, real comp_os);
    int r1, r2, low, high, ref_code;
    bit flips;
    r1 = reference_search(0, chain_os, comp_os);
    r2 = reference_search(1, chain_os, comp_os);
    ref_code = (r1 + r2 + 1) / 2;
    low = ((r1 < r2) ? r1 : r2) - 1;
    high = ((r1 > r2) ? r1 : r2) + 2;
    if (low < 0) low = 0;
    if (high > 15) high = 15;
    flips = 1'b1;
    for (int order = 0; order < 2; order++) begin
      if (order_decision(order, low, chain_os, comp_os) != 1'b0) flips = 1'b0;
      if (order_decision(order, high, chain_os, comp_os) != 1'b1) flips = 1'b0;
    end
    return flips && ref_code >= 3 && ref_code <= 12 && r1 != 0 && r1 != 15 && r2 != 0 && r2 != 15;
  endfunction

  function automatic int count_unknown_outputs();
    logic [13:0] outputs;
    int count;
    outputs = {test, swap, dac, dac_en, busy, done, pass, code};
    count = 0;
    for (int i = 0; i < 14; i++) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("MISS %s: %s", name, detail);
    end
  endtask

  task automatic run_sequence(output int cycles, output bit finished);
    cycles = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && cycles < 1000) begin
      @(posedge clk) #1;
      cycles++;
    end
    finished = done;
    @(negedge clk);
  endtask

  task automatic die(input string name, input real chain_os, input real comp_os, input bit want_pass);
    int cycles, ref_code;
    bit finished, ref_pass;
    real null_code;
    chain_offset = chain_os;
    comparator_offset = comp_os;
    ref_pass = reference_pass(chain_os, comp_os);
    ref_code = reference_code(chain_os, comp_os);
    null_code = (15.0 - chain_os) / 2.0;
    run_sequence(cycles, finished);
    $display("%-24s chain %6.2f uA  comparator %5.2f LSB  c1 %2d  c2 %2d  code %2d  pass %0d  null %5.2f",
             name, chain_os, comp_os / LSB, dut.c1, dut.c2, code, pass, null_code);
    check(name, finished, "sequence did not finish");
    check(name, cycles == SEQUENCE_CYCLES, $sformatf("took %0d cycles, not %0d", cycles, SEQUENCE_CYCLES));
    check(name, !test && !dac_en && !busy, "test, dac_en or busy still high after the sequence");
    if (stuck == 0 && !reversed) begin
      check(name, dut.c1 == reference_search(0, chain_os, comp_os),
            $sformatf("c1 %0d, reference %0d", dut.c1, reference_search(0, chain_os, comp_os)));
      check(name, dut.c2 == reference_search(1, chain_os, comp_os),
            $sformatf("c2 %0d, reference %0d", dut.c2, reference_search(1, chain_os, comp_os)));
      check(name, code == ref_code, $sformatf("code %0d, reference %0d", code, ref_code));
      check(name, pass == ref_pass, $sformatf("pass %0d, reference %0d", pass, ref_pass));
    end
    check(name, pass == want_pass, $sformatf("pass %0d, wanted %0d", pass, want_pass));
    if (want_pass)
      check(name, (code - null_code) <= 1.0 && (null_code - code) <= 1.0,
            $sformatf("code %0d more than 1 LSB from %.2f", code, null_code));
  endtask

  int cycles;
  bit finished;
  int good_dies;
  int good_passes;
  int accurate;
  int kept_code;
  real pass_rate;

  initial begin
    // reset with every input known and no clock edge yet
    rst_n = 1'b0;
    #1;
    reset_unknowns = count_unknown_outputs();
    check("reset", reset_unknowns == 0, $sformatf("%0d outputs unknown in reset", reset_unknowns));
    check("reset", {test, swap, dac, dac_en, busy, done, pass, code} == 14'd0, "outputs not low in reset");
    #20 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 check("idle", !test && !dac_en && !busy && !done, "not idle after reset");

    // comparator offsets of plus and minus 3 LSB
    die("comparator +3 LSB", 0.4, 3.0 * LSB, 1'b1);
    die("comparator -3 LSB", 0.4, -3.0 * LSB, 1'b1);

    // chain offsets near both ends of the window
    die("low end, +3 LSB", 6.6, 3.0 * LSB, 1'b1);
    die("low end, -3 LSB", 6.6, -3.0 * LSB, 1'b1);
    die("high end, +3 LSB", -8.2, 3.0 * LSB, 1'b1);
    die("high end, -3 LSB", -8.2, -3.0 * LSB, 1'b1);

    // dies that must fail
    die("clamped at code 0", 20.0, 0.6, 1'b0);
    die("clamped at code 15", -20.0, -0.6, 1'b0);
    die("code 2, out of window", 10.4, 0.8, 1'b0);
    stuck = 1;
    die("comparator stuck high", 0.4, 0.0, 1'b0);
    stuck = 2;
    die("comparator stuck low", 0.4, 0.0, 1'b0);
    stuck = 0;
    reversed = 1'b1;
    die("dac polarity reversed", 0.4, 0.6, 1'b0);
    reversed = 1'b0;

    // old loop correction decaying after test rises, 0.2 uA from flipping the first trial
    old_correction = 5.5;
    die("decaying correction", 0.8, 2.0, 1'b1);
    $display("correction left at the first vote: %.2e uA",
             old_correction * $exp(-(WAIT + 3) * 10.0 / correction_tau));
    old_correction = 0.0;

    // decision noise of 0.27 LSB rms on good dies
    noise_sigma = 0.27 * LSB;
    good_dies = 0;
    good_passes = 0;
    accurate = 0;
    for (int i = 0; i < NOISE_DIES; i++) begin
      chain_offset = 15.0 - 2.0 * (4.0 + 7.0 * uniform());
      comparator_offset = LSB * gauss();
      if (comparator_offset > 2.0 * LSB) comparator_offset = 2.0 * LSB;
      if (comparator_offset < -2.0 * LSB) comparator_offset = -2.0 * LSB;
      if (reference_pass(chain_offset, comparator_offset)) begin
        good_dies++;
        run_sequence(cycles, finished);
        if (finished && pass) good_passes++;
        if (finished && (code - (15.0 - chain_offset) / 2.0) <= 1.0
            && ((15.0 - chain_offset) / 2.0 - code) <= 1.0)
          accurate++;
      end
    end
    noise_sigma = 0.0;
    pass_rate = 100.0 * good_passes / good_dies;
    $display("noise: %0d good dies, %0d pass, %0d within 1 LSB of the null code",
             good_dies, good_passes, accurate);
    check("noise", good_dies >= NOISE_DIES * 9 / 10, $sformatf("only %0d good dies drawn", good_dies));
    check("noise", pass_rate >= 99.0, $sformatf("good-die pass rate %.2f %%", pass_rate));

    // forced code from idle, keeping the last result
    chain_offset = 0.4;
    comparator_offset = 1.0;
    run_sequence(cycles, finished);
    kept_code = code;
    @(negedge clk) begin
      force_en = 1'b1;
      force_code = 4'd4;
    end
    @(posedge clk) #1;
    check("force", test && dac_en && !swap && dac == 4'd4 && !busy, "code 4 not forced");
    @(negedge clk) force_code = 4'd11;
    @(posedge clk) #1;
    check("force", test && dac_en && dac == 4'd11, "code 11 not forced");
    repeat (20) @(posedge clk);
    #1 check("force", test && dac_en && dac == 4'd11, "forced code not held");
    @(negedge clk) force_en = 1'b0;
    @(posedge clk) #1;
    check("force", !test && !dac_en && !busy, "test or dac_en still high after force");
    check("force", done && pass && code == kept_code, "last result lost by forcing");

    // forced code during a sequence abandons it
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (WAIT + 22) @(posedge clk);
    #1 check("force in sequence", busy && test, "sequence not running");
    @(negedge clk) begin
      force_en = 1'b1;
      force_code = 4'd4;
    end
    @(posedge clk) #1;
    check("force in sequence", test && dac_en && dac == 4'd4 && !swap && !busy, "force did not take over");
    repeat (10) @(posedge clk);
    @(negedge clk) force_en = 1'b0;
    repeat (300) @(posedge clk);
    #1 check("force in sequence", !test && !busy && !done, "abandoned sequence resumed or finished");
    die("after force", 0.4, 1.0, 1'b1);

    // start held high runs once
    @(negedge clk) start = 1'b1;
    repeat (SEQUENCE_CYCLES + 300) @(posedge clk);
    #1 check("start held", done && !busy && !test, "sequence did not end once");
    @(negedge clk) start = 1'b0;

    // reset in the middle of a sequence
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (WAIT + 42) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check("reset in sequence", count_unknown_outputs() == 0, "unknown output");
    check("reset in sequence", {test, swap, dac, dac_en, busy, done, pass, code} == 14'd0, "outputs not low");
    #20 rst_n = 1'b1;

    $display("summary: %0d checks, %0d failures", checks, failures);
    $display("pass_rate_pct = %.2f", pass_rate);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
