`timescale 1ns / 1ps

module model_bench;

  localparam real STEP_NS = 0.02;
  localparam real PI = 3.14159265358979;
  localparam int BIT_STEPS = 40;
  localparam int PHASES = 2 * BIT_STEPS;

  real i_d = 0.0;
  real v_od;
  logic clk = 1'b0, test = 1'b0, swap = 1'b0, dac_en = 1'b0;
  logic [3:0] dac = 4'd0;
  logic q;
  real v_line;

  rx_model #(.STEP_NS(STEP_NS)) dut (
      .i_d(i_d), .clk(clk), .test(test), .swap(swap), .dac_en(dac_en), .dac(dac), .v_od(v_od), .q(q),
      .v_line(v_line)
  );

  // sine sweep: least-squares sums of the output against the drive at each frequency
  // with the limiting amplifier the drive keeps its output as far below its limit as the buffer's below its own
  task automatic sweep(input string path);
    integer file, count;
    real frequency, amplitude, omega, time_ns, s, c, v, w;
    real n, sum_s, sum_c, sum_ss, sum_sc, sum_cc, sum_v, sum_vs, sum_vc, sum_w, sum_ws, sum_wc;
    longint settle, total;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_bench: cannot open %0s", path);
    amplitude = 1e-3 * dut.vlim_v / dut.z_ohm;
    if (dut.have_lim && dut.lim_vlim_v / dut.lim_gain < dut.vlim_v)
      amplitude = 1e-3 * dut.lim_vlim_v / (dut.lim_gain * dut.z_ohm);
    dut.noise_scale = 0.0;
    time_ns = 0.0;
    while ($fscanf(file, "%f", frequency) == 1) begin
      omega = 2.0 * PI * frequency * 1e-9;
      settle = longint'(10.0 / (frequency * STEP_NS * 1e-9));
      total = settle + longint'(20.0 / (frequency * STEP_NS * 1e-9));
      n = 0; sum_s = 0; sum_c = 0; sum_ss = 0; sum_sc = 0; sum_cc = 0; sum_v = 0; sum_vs = 0; sum_vc = 0;
      sum_w = 0; sum_ws = 0; sum_wc = 0;
      for (longint k = 0; k < total; k++) begin
        s = $sin(omega * time_ns);
        c = $cos(omega * time_ns);
        i_d = amplitude * s;
        #(STEP_NS);
        time_ns = time_ns + STEP_NS;
        if (k >= settle) begin
          v = v_od / amplitude;
          n = n + 1;
          sum_s = sum_s + s;
          sum_c = sum_c + c;
          sum_ss = sum_ss + s * s;
          sum_sc = sum_sc + s * c;
          sum_cc = sum_cc + c * c;
          sum_v = sum_v + v;
          sum_vs = sum_vs + v * s;
          sum_vc = sum_vc + v * c;
          w = v_line / amplitude;
          sum_w = sum_w + w;
          sum_ws = sum_ws + w * s;
          sum_wc = sum_wc + w * c;
        end
      end
      $display("sine %.9e %.0f %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e", frequency, n, sum_s, sum_c,
               sum_ss, sum_sc, sum_cc, sum_v, sum_vs, sum_vc);
      if (dut.have_lim)
        $display("line %.9e %.0f %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e", frequency, n, sum_s, sum_c,
                 sum_ss, sum_sc, sum_cc, sum_w, sum_ws, sum_wc);
    end
    $fclose(file);
  endtask

  // PRBS record: i_d is +amplitude for a one and -amplitude for a zero, 1.25 Gb/s
  // the amplifier's levels are summed before its limit, which keeps the decision and leaves Q uncompressed
  task automatic record(input int order, input int bits, input int skip, input real amplitude, input int with_noise);
    logic [14:0] shift;
    logic bits_sent[];
    real n1[PHASES], sum1[PHASES], square1[PHASES], n0[PHASES], sum0[PHASES], square0[PHASES];
    real errors[PHASES];
    real lim_sum1[PHASES], lim_square1[PHASES], lim_sum0[PHASES], lim_square0[PHASES], lim_errors[PHASES];
    real w;
    int bit_index, phase, slot;
    logic value;
    bits_sent = new[bits];
    for (int p = 0; p < PHASES; p++) begin
      n1[p] = 0; sum1[p] = 0; square1[p] = 0; n0[p] = 0; sum0[p] = 0; square0[p] = 0; errors[p] = 0;
      lim_sum1[p] = 0; lim_square1[p] = 0; lim_sum0[p] = 0; lim_square0[p] = 0; lim_errors[p] = 0;
    end
    dut.noise_scale = with_noise ? 1.0 : 0.0;
    shift = '1;
    for (int n = 0; n < bits; n++) begin
      if (order == 15) begin
        value = shift[14] ^ shift[13];
        shift = {shift[13:0], value};
      end else begin
        value = shift[6] ^ shift[5];
        shift = {shift[13:0], value};
      end
      bits_sent[n] = value;
    end

    // sample bit n at phase p of its own slot and at phase p + BIT_STEPS one slot later
    for (longint k = 0; k < longint'(bits) * BIT_STEPS; k++) begin
      bit_index = int'(k / BIT_STEPS);
      phase = int'(k % BIT_STEPS);
      i_d = bits_sent[bit_index] ? amplitude : -amplitude;
      #(STEP_NS);
      w = dut.lim_linear;
      for (int back = 0; back < 2; back++) begin
        if (bit_index - back >= skip) begin
          slot = phase + back * BIT_STEPS;
          if (bits_sent[bit_index - back]) begin
            n1[slot] += 1; sum1[slot] += v_od; square1[slot] += v_od * v_od;
            if (v_od <= 0.0) errors[slot] += 1;
            if (dut.have_lim) begin
              lim_sum1[slot] += w; lim_square1[slot] += w * w;
              if (v_line <= 0.0) lim_errors[slot] += 1;
            end
          end else begin
            n0[slot] += 1; sum0[slot] += v_od; square0[slot] += v_od * v_od;
            if (v_od > 0.0) errors[slot] += 1;
            if (dut.have_lim) begin
              lim_sum0[slot] += w; lim_square0[slot] += w * w;
              if (v_line > 0.0) lim_errors[slot] += 1;
            end
          end
        end
      end
    end
    for (int p = 0; p < PHASES; p++)
      $display("phase %0d %.0f %.12e %.12e %.0f %.12e %.12e %.0f", p, n1[p], sum1[p], square1[p], n0[p], sum0[p],
               square0[p], errors[p]);
    if (dut.have_lim)
      for (int p = 0; p < PHASES; p++)
        $display("linephase %0d %.0f %.12e %.12e %.0f %.12e %.12e %.0f", p, n1[p], lim_sum1[p], lim_square1[p], n0[p],
                 lim_sum0[p], lim_square0[p], lim_errors[p]);
  endtask

  initial begin
    string path;
    int order, bits, skip, with_noise, seed;
    real amplitude;
    #(STEP_NS / 2);
    if ($value$plusargs("seed=%d", seed)) dut.seed = seed;
    if ($value$plusargs("sweep=%s", path)) begin
      sweep(path);
    end else if ($value$plusargs("prbs=%d", order)) begin
      if (order != 7 && order != 15) $fatal(1, "model_bench: PRBS order %0d, not 7 or 15", order);
      if (!$value$plusargs("bits=%d", bits)) $fatal(1, "model_bench: no +bits");
      if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_bench: no +amplitude");
      if (!$value$plusargs("skip=%d", skip)) skip = 64;
      if (!$value$plusargs("noise=%d", with_noise)) with_noise = 1;
      record(order, bits, skip, amplitude, with_noise);
    end else begin
      $fatal(1, "model_bench: neither +sweep nor +prbs");
    end
    $display("model_bench_done");
    $finish;
  end

endmodule
