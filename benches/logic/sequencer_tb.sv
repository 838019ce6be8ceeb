`timescale 1ns / 1ps

module sequencer_tb;

  localparam int DIES = 400;
  localparam int FIRST_SEED = 1009;
  localparam int FORCE_CYCLES = 20;
  localparam int AVERAGED = 10;
  localparam int SEQUENCE_LIMIT = 1000;
  localparam int MISSES_SHOWN = 30;

  // decisions within this many sigma of the threshold may go either way
  localparam real NOISE_SIGMAS = 3.5;

  // 800 forced-code means are checked in every run, so their band is wider
  localparam real AVERAGE_SIGMAS = 6.0;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic force_en = 1'b0;
  logic [3:0] force_code = 4'd0;
  logic q;
  logic test, swap, dac_en, busy, done, pass;
  logic [3:0] dac, code;
  real i_d = 0.0;
  real v_od;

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

  // a 100 ps step keeps 400 dies to a few minutes; the noise band below is the wide-band one, which this step can only undercut
  rx_model #(.STEP_NS(0.1)) model (
      .i_d(i_d),
      .clk(clk),
      .test(test),
      .swap(swap),
      .dac_en(dac_en),
      .dac(dac),
      .v_od(v_od),
      .q(q)
  );

  localparam real HALF_PERIOD_NS = 5.0;

  always #(HALF_PERIOD_NS) clk = ~clk;

  // parameters the reference needs, from the same file as the model
  real z_test_ohm, dac_zero_a, open_offset_a, noise_wide_a_rms, vlim_v;
  real comparator_noise_v, comparator_delay_s;
  real bit_a[4];
  real sigma_v;
  real lsb_v;

  function automatic real parameter_value(input string path, input string key);
    integer fd;
    integer count;
    string line;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count > 0 && line.len() > 1 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s %f", name, value);
        if (count == 2 && name == key) begin
          $fclose(fd);
          return value;
        end
      end
    end
    $fclose(fd);
    $fatal(1, "no %s in %s", key, path);
    return 0.0;
  endfunction

  // reference, written from the documented algorithm and not from the sequencer
  function automatic real die_output(input int trial, input real chain_offset);
    real current;
    current = dac_zero_a + chain_offset;
    for (int b = 0; b < 4; b++) if ((trial >> b) & 1) current += bit_a[b];
    return vlim_v * $tanh(z_test_ohm * current / vlim_v);
  endfunction

  // bit 0: decision 0 possible, bit 1: decision 1 possible
  function automatic logic [1:0] decisions(input int order, input int trial,
                                           input real chain_offset, input real comparator_offset);
    real margin;
    margin = order ? die_output(trial, chain_offset) - comparator_offset
                   : die_output(trial, chain_offset) + comparator_offset;
    if (margin > NOISE_SIGMAS * sigma_v) return 2'b10;
    if (margin < -NOISE_SIGMAS * sigma_v) return 2'b01;
    return 2'b11;
  endfunction

  // every search result that noise allows, one bit per code
  function automatic logic [15:0] searches(input int order, input real chain_offset,
                                           input real comparator_offset);
    logic [15:0] results;
    logic [15:0] next;
    logic [1:0] possible;
    int trial;
    results = 16'd1;
    for (int b = 3; b >= 0; b--) begin
      next = '0;
      for (int partial = 0; partial < 16; partial++) begin
        if (results[partial]) begin
          trial = partial | (1 << b);
          possible = decisions(order, trial, chain_offset, comparator_offset);
          if (possible[1]) next[partial] = 1'b1;
          if (possible[0]) next[trial] = 1'b1;
        end
      end
      results = next;
    end
    return results;
  endfunction

  // allowed outcomes: bit (2 * code + pass)
  function automatic logic [31:0] outcomes(input real chain_offset, input real comparator_offset);
    logic [15:0] first, second;
    logic [31:0] allowed;
    logic [1:0] at_low, at_high;
    int low, high, mean;
    bit may_flip, may_not_flip, window;
    first = searches(0, chain_offset, comparator_offset);
    second = searches(1, chain_offset, comparator_offset);
    allowed = '0;
    for (int c1 = 0; c1 < 16; c1++) begin
      for (int c2 = 0; c2 < 16; c2++) begin
        if (first[c1] && second[c2]) begin
          mean = (c1 + c2 + 1) / 2;
          low = ((c1 < c2) ? c1 : c2) - 1;
          high = ((c1 > c2) ? c1 : c2) + 2;
          if (low < 0) low = 0;
          if (high > 15) high = 15;
          may_flip = 1'b1;
          may_not_flip = 1'b0;
          for (int order = 0; order < 2; order++) begin
            at_low = decisions(order, low, chain_offset, comparator_offset);
            at_high = decisions(order, high, chain_offset, comparator_offset);
            if (!at_low[0] || !at_high[1]) may_flip = 1'b0;
            if (at_low[1] || at_high[0]) may_not_flip = 1'b1;
          end
          window = mean >= 3 && mean <= 12 && c1 != 0 && c1 != 15 && c2 != 0 && c2 != 15;
          if (!window || may_not_flip) allowed[2 * mean] = 1'b1;
          if (window && may_flip) allowed[2 * mean + 1] = 1'b1;
        end
      end
    end
    return allowed;
  endfunction

  int checks = 0;
  int failures = 0;
  int ambiguous_dies = 0;
  int passing_dies = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MISSES_SHOWN) $display("MISS %s: %s", name, detail);
    end
  endtask

  task automatic run_sequence(input string name);
    int cycles;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    cycles = 0;
    while (!done && cycles < SEQUENCE_LIMIT) begin
      @(posedge clk) #1;
      cycles++;
    end
    check(name, done, "sequence did not finish");
    check(name, !test && !dac_en && !busy, "test, dac_en or busy high after the sequence");
  endtask

  // tester's forced codes: held outputs and the die's dc output at each code
  task automatic forced_codes(input string name, input real chain_offset);
    logic [3:0] kept_code;
    logic kept_pass;
    real sum, expected, tolerance;
    kept_code = code;
    kept_pass = pass;
    force_en = 1'b1;
    for (int index = 0; index < 2; index++) begin
      force_code = index == 0 ? 4'd4 : 4'd11;
      sum = 0.0;
      for (int cycle = 0; cycle < FORCE_CYCLES; cycle++) begin
        @(posedge clk) #1;
        check(name, test && dac_en && !swap && !busy && dac == force_code,
              $sformatf("code %0d not held: test %b dac_en %b swap %b busy %b dac %0d", force_code,
                        test, dac_en, swap, busy, dac));
        check(name, done && code == kept_code && pass == kept_pass, "result lost while forced");
        @(negedge clk);
        if (cycle >= FORCE_CYCLES - AVERAGED) sum += v_od;
      end
      expected = die_output(force_code, chain_offset);
      tolerance = AVERAGE_SIGMAS * sigma_v / $sqrt(AVERAGED) + 0.01 * (expected < 0 ? -expected : expected);
      check(name, (sum / AVERAGED - expected) <= tolerance && (expected - sum / AVERAGED) <= tolerance,
            $sformatf("code %0d gives %.5f V, die must give %.5f V", force_code, sum / AVERAGED, expected));
    end
    force_en = 1'b0;
    @(posedge clk) #1;
    check(name, !test && !dac_en && !busy, "test or dac_en high after the forced codes");
    check(name, done && code == kept_code && pass == kept_pass, "result lost after the forced codes");
  endtask

  // the comparator decides on the falling edge, so q must never move while clk is high
  always @(q)
    if (rst_n === 1'b1 && clk !== 1'b0)
      check("comparator timing", 1'b0, $sformatf("q changed at %0t with clk high", $time));

  int draw_seed = FIRST_SEED;
  string path;
  string name;
  real chain_offset, comparator_offset;
  logic [31:0] allowed;
  int choices;

  initial begin
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=PATH");
    z_test_ohm = parameter_value(path, "z_test_ohm");
    dac_zero_a = parameter_value(path, "dac_zero_a");
    for (int b = 0; b < 4; b++) bit_a[b] = parameter_value(path, $sformatf("dac_bit_a_%0d", b));
    open_offset_a = parameter_value(path, "open_offset_a");
    noise_wide_a_rms = parameter_value(path, "noise_wide_a_rms");
    vlim_v = parameter_value(path, "vlim_v");
    comparator_noise_v = parameter_value(path, "comparator_noise_v");
    comparator_delay_s = parameter_value(path, "comparator_delay_s");
    if (comparator_delay_s * 1e9 >= HALF_PERIOD_NS)
      $fatal(1, "comparator delay %.3f ns does not fit in the %.1f ns low phase of clk", 1e9 * comparator_delay_s,
             HALF_PERIOD_NS);
    sigma_v = $sqrt(comparator_noise_v ** 2 + (noise_wide_a_rms * z_test_ohm) ** 2);
    lsb_v = z_test_ohm * bit_a[0];
    $display("test-mode gain %.1f ohm, lsb %.3f mV, decision noise %.3f mV rms", z_test_ohm,
             1e3 * lsb_v, 1e3 * sigma_v);

    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);

    // dies across and beyond the pass window
    for (int die = 0; die < DIES; die++) begin
      chain_offset = 1e-6 * $dist_uniform(draw_seed, -18000, 18000) / 1000.0;
      comparator_offset = lsb_v * $dist_uniform(draw_seed, -4000, 4000) / 1000.0;
      model.offset_a = chain_offset;
      model.comparator_offset_v = comparator_offset;
      model.seed = FIRST_SEED + die;
      allowed = outcomes(chain_offset, comparator_offset);
      choices = $countones(allowed);
      if (choices > 1) ambiguous_dies++;
      name = $sformatf("die %0d (chain %.2f uA, comparator %.2f mV)", die, 1e6 * chain_offset,
                       1e3 * comparator_offset);
      run_sequence(name);
      check(name, allowed[2 * code + pass],
            $sformatf("code %0d pass %0d, allowed outcomes %h", code, pass, allowed));
      if (pass) passing_dies++;
      forced_codes(name, chain_offset);
    end

    $display("summary: %0d dies, %0d passed, %0d near a code edge, %0d checks, %0d failures", DIES,
             passing_dies, ambiguous_dies, checks, failures);
    $display("dies = %0d", DIES);
    $display("passing_dies = %0d", passing_dies);
    $display("ambiguous_dies = %0d", ambiguous_dies);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
