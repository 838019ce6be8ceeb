`timescale 1ns / 1ps

module rx_model #(
    parameter real STEP_NS = 0.02
) (
    input  real        i_d,
    input  logic       clk,
    input  logic       test,
    input  logic       swap,
    input  logic       dac_en,
    input  logic [3:0] dac,
    output real        v_od,
    output logic       q,
    output real        v_line
);

  localparam real PI = 3.14159265358979;
  localparam real STEP = STEP_NS * 1e-9;
  localparam int FLICKER_SOURCES = 4;

  // parameters, read from the file at time 0
  real z_ohm, f1_hz, f2_hz, fu_hz, vlim_v;
  real noise_a_rms, noise_white_a_rthz, noise_flicker_hz, noise_corner_hz;
  real z_test_ohm, dac_zero_a, dac_bit_a_0, dac_bit_a_1, dac_bit_a_2, dac_bit_a_3;
  real open_offset_a, comparator_noise_v, comparator_delay_s;
  real lim_gain, lim_f0_hz, lim_q, lim_fu_hz, lim_vlim_v, lim_noise_v_rthz;

  // per die, assigned by a testbench after time 0
  real offset_a;
  real comparator_offset_v;
  real lim_offset_v;
  integer seed;
  real noise_scale = 1.0;

  // chain state
  real pole1, pole2, correction, i_dac, i_noise;
  real decay1, decay2, loop_step;
  real white_sigma, rising_gain, rising_last;
  real flicker_0, flicker_1, flicker_2, flicker_3;
  real flicker_decay[FLICKER_SOURCES];
  real flicker_drive[FLICKER_SOURCES];
  logic ready = 1'b0;

  // limiting amplifier state; lim_linear is its output before the limit
  real lim_state1, lim_state2, lim_correction, lim_linear;
  real lim_loop_step, lim_noise_sigma;

  // one step of its second-order section, state (y, y'/w0): x <= phi x + gamma u
  real phi[2][2];
  real gamma[2];

  // a run in receive mode without noise reads neither the noise shape nor the test-mode parameters
  string params_path;
  bit have_noise, have_test, have_lim, have_lim_noise;

  initial begin
    v_od = 0.0;
    v_line = 0.0;
    q = 1'b0;
  end

  // seeded gaussian sources, one for the input noise, one for the comparator and one for the amplifier's own noise
  // $dist_normal is integer-valued, so it draws in millionths of a sigma
  integer input_seed, comparator_seed, lim_seed;

  task reseed;
    input_seed = 2 * seed + 1;
    comparator_seed = 2 * seed + 2;
    lim_seed = 2 * seed + 1000001;
  endtask

  always @(seed) reseed();

  // parameter file
  task read_parameters;
    string line, name, extra;
    real value;
    integer file, count, number;
    bit [26:0] found;
    found = '0;
    number = 0;
    if (!$value$plusargs("model_params=%s", params_path)) $fatal(1, "rx_model: no +model_params=PATH");
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "rx_model: cannot open %0s", params_path);
    while ($fgets(line, file) > 0) begin
      number = number + 1;
      name = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "rx_model: %0s:%0d: not a name and a number: %0s", params_path, number, line);
      if (name == "z_ohm") begin z_ohm = value; found[0] = 1'b1; end
      else if (name == "f1_hz") begin f1_hz = value; found[1] = 1'b1; end
      else if (name == "f2_hz") begin f2_hz = value; found[2] = 1'b1; end
      else if (name == "fu_hz") begin fu_hz = value; found[3] = 1'b1; end
      else if (name == "vlim_v") begin vlim_v = value; found[4] = 1'b1; end
      else if (name == "noise_a_rms") begin noise_a_rms = value; found[5] = 1'b1; end
      else if (name == "noise_white_a_rthz") begin noise_white_a_rthz = value; found[6] = 1'b1; end
      else if (name == "noise_flicker_hz") begin noise_flicker_hz = value; found[7] = 1'b1; end
      else if (name == "noise_corner_hz") begin noise_corner_hz = value; found[8] = 1'b1; end
      else if (name == "z_test_ohm") begin z_test_ohm = value; found[9] = 1'b1; end
      else if (name == "dac_zero_a") begin dac_zero_a = value; found[10] = 1'b1; end
      else if (name == "dac_bit_a_0") begin dac_bit_a_0 = value; found[11] = 1'b1; end
      else if (name == "dac_bit_a_1") begin dac_bit_a_1 = value; found[12] = 1'b1; end
      else if (name == "dac_bit_a_2") begin dac_bit_a_2 = value; found[13] = 1'b1; end
      else if (name == "dac_bit_a_3") begin dac_bit_a_3 = value; found[14] = 1'b1; end
      else if (name == "open_offset_a") begin open_offset_a = value; found[15] = 1'b1; end
      else if (name == "comparator_offset_v") begin comparator_offset_v = value; found[16] = 1'b1; end
      else if (name == "comparator_noise_v") begin comparator_noise_v = value; found[17] = 1'b1; end
      else if (name == "comparator_delay_s") begin comparator_delay_s = value; found[18] = 1'b1; end
      else if (name == "lim_gain") begin lim_gain = value; found[20] = 1'b1; end
      else if (name == "lim_f0_hz") begin lim_f0_hz = value; found[21] = 1'b1; end
      else if (name == "lim_q") begin lim_q = value; found[22] = 1'b1; end
      else if (name == "lim_fu_hz") begin lim_fu_hz = value; found[23] = 1'b1; end
      else if (name == "lim_vlim_v") begin lim_vlim_v = value; found[24] = 1'b1; end
      else if (name == "lim_offset_v") begin lim_offset_v = value; found[25] = 1'b1; end
      else if (name == "lim_noise_v_rthz") begin lim_noise_v_rthz = value; found[26] = 1'b1; end
    end
    $fclose(file);
    found[19] = 1'b1;

    // the receive path always, the noise shape, the test-mode group and the limiting amplifier each whole or not at all
    have_noise = &found[8:5];
    have_test = &found[18:9];
    have_lim = &found[25:20];
    have_lim_noise = have_lim && found[26];
    if (!(&found[4:0]) || (|found[8:5] && !have_noise) || (|found[18:9] && !have_test)
        || (|found[26:20] && !have_lim))
      $fatal(1, "rx_model: %0s lacks parameters (found mask %b, bit 0 is z_ohm)", params_path, found);
    if (z_ohm <= 0 || f1_hz <= 0 || f2_hz <= 0 || fu_hz <= 0 || vlim_v <= 0)
      $fatal(1, "rx_model: gain, poles, corner and limit must be positive");
    if (have_noise && (noise_white_a_rthz < 0 || noise_flicker_hz < 0 || noise_corner_hz <= 0))
      $fatal(1, "rx_model: noise parameters out of range");
    if (have_test && (z_test_ohm <= 0 || comparator_noise_v < 0))
      $fatal(1, "rx_model: test-mode gain or comparator noise out of range");
    if (have_test && (comparator_delay_s <= 0 || comparator_delay_s >= 5e-9))
      $fatal(1, "rx_model: comparator delay %g s must lie between 0 and 5 ns", comparator_delay_s);
    if (have_lim && (lim_gain <= 0 || lim_f0_hz <= 0 || lim_q <= 0 || lim_fu_hz <= 0 || lim_vlim_v <= 0))
      $fatal(1, "rx_model: limiting amplifier gain, pole pair, corner and limit must be positive");
    if (have_lim_noise && lim_noise_v_rthz < 0)
      $fatal(1, "rx_model: limiting amplifier noise out of range");
  endtask

  initial begin
    real settled;
    read_parameters();
    offset_a = open_offset_a;
    if (seed === 'x) seed = 1;
    reseed();

    // exact decay of each pole over one step
    decay1 = $exp(-2.0 * PI * f1_hz * STEP);
    decay2 = $exp(-2.0 * PI * f2_hz * STEP);
    loop_step = 2.0 * PI * fu_hz * STEP;

    // white samples of density S0, a differenced copy for the f-squared part, one filtered source a decade for 1/f
    white_sigma = noise_white_a_rthz / $sqrt(2.0 * STEP);
    rising_gain = have_noise ? 1.0 / (2.0 * PI * noise_corner_hz * STEP) : 0.0;
    rising_last = 0.0;
    flicker_0 = 0.0;
    flicker_1 = 0.0;
    flicker_2 = 0.0;
    flicker_3 = 0.0;
    for (int k = 0; k < FLICKER_SOURCES; k++) begin
      flicker_decay[k] = $exp(-2.0 * PI * (10.0 ** (5 + k)) * STEP);
      flicker_drive[k] = 1e-6 * noise_white_a_rthz * $sqrt(noise_flicker_hz * $ln(10.0))
          * $sqrt(1.0 - flicker_decay[k] * flicker_decay[k]);
    end

    // receive mode starts at its operating point, with the offset already cancelled
    pole1 = 0.0;
    pole2 = 0.0;
    correction = (test === 1'b1) ? 0.0 : offset_a;

    // the amplifier's loop starts settled, with the residual offset times the gain at the line
    // an offset that would need more than the limit starts the output pinned near it
    if (have_lim) begin
      second_order_step();
      lim_loop_step = 2.0 * PI * lim_fu_hz * STEP;
      lim_noise_sigma = have_lim_noise ? lim_noise_v_rthz / $sqrt(2.0 * STEP) : 0.0;
      settled = lim_gain * lim_offset_v / lim_vlim_v;
      if (settled > 0.999) settled = 0.999;
      if (settled < -0.999) settled = -0.999;
      lim_linear = lim_vlim_v * $atanh(settled);
      v_line = lim_vlim_v * settled;
    end else begin
      lim_offset_v = 0.0;
      lim_linear = 0.0;
      v_line = 0.0;
    end
    lim_state1 = lim_linear;
    lim_state2 = 0.0;
    lim_correction = have_lim ? -lim_linear / lim_gain : 0.0;
    ready = 1'b1;
    #(STEP_NS) check_groups();
    step();
    forever #(STEP_NS) step();
  end

  // at the first step and then on each change, which keeps the check out of the step itself
  task check_groups;
    if (!have_test && (test !== 1'b0 || dac_en === 1'b1))
      $fatal(1, "rx_model: test mode or the DAC is on, but %0s holds no test-mode parameters", params_path);
    if (!have_noise && noise_scale != 0.0)
      $fatal(1, "rx_model: noise is on, but %0s holds no noise shape", params_path);
    if (have_lim && !have_lim_noise && noise_scale != 0.0)
      $fatal(1, "rx_model: noise is on, but %0s holds no noise of the limiting amplifier", params_path);
  endtask

  always @(test, dac_en, noise_scale) if (ready && $realtime >= STEP_NS) check_groups();

  task step;
    real gain, fresh, total;
    gain = (test === 1'b1) ? z_test_ohm : z_ohm;

    // test current
    i_dac = dac_zero_a + (dac[0] ? dac_bit_a_0 : 0.0) + (dac[1] ? dac_bit_a_1 : 0.0)
        + (dac[2] ? dac_bit_a_2 : 0.0) + (dac[3] ? dac_bit_a_3 : 0.0);
    if (dac_en !== 1'b1) i_dac = 0.0;

    // input-referred noise
    if (noise_scale != 0.0) begin
      fresh = 1e-6 * $dist_normal(input_seed, 0, 1000000);
      i_noise = white_sigma * (1e-6 * $dist_normal(input_seed, 0, 1000000) + rising_gain * (fresh - rising_last));
      rising_last = fresh;
      flicker_0 = flicker_decay[0] * flicker_0 + flicker_drive[0] * $dist_normal(input_seed, 0, 1000000);
      flicker_1 = flicker_decay[1] * flicker_1 + flicker_drive[1] * $dist_normal(input_seed, 0, 1000000);
      flicker_2 = flicker_decay[2] * flicker_2 + flicker_drive[2] * $dist_normal(input_seed, 0, 1000000);
      flicker_3 = flicker_decay[3] * flicker_3 + flicker_drive[3] * $dist_normal(input_seed, 0, 1000000);
      i_noise = noise_scale * (i_noise + flicker_0 + flicker_1 + flicker_2 + flicker_3);
    end else begin
      i_noise = 0.0;
    end

    // transimpedance, two poles, limiter
    total = i_d + offset_a + i_dac + i_noise - correction;
    pole1 = decay1 * pole1 + (1.0 - decay1) * gain * total;
    pole2 = decay2 * pole2 + (1.0 - decay2) * pole1;
    v_od = vlim_v * $tanh(pole2 / vlim_v);

    // offset loop: an integrator on the output in receive mode, held at zero in test mode
    if (test === 1'b1) correction = 0.0;
    else correction = correction + loop_step * v_od / gain;

    if (have_lim) lim_step();
  endtask

  // exact step of y'' = w0^2 (u - y) - (w0/q) y' with u held over the step, from the exponential of the augmented
  // matrix; its norm stays near w0 * STEP / q, so a plain series converges
  task second_order_step;
    real m[3][3], term[3][3], sum[3][3], next[3][3];
    real w;
    w = 2.0 * PI * lim_f0_hz * STEP;
    if (w / lim_q > 8.0) $fatal(1, "rx_model: limiting amplifier pole pair too fast for the step");
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        m[i][j] = 0.0;
        term[i][j] = (i == j) ? 1.0 : 0.0;
        sum[i][j] = term[i][j];
      end
    m[0][1] = w;
    m[1][0] = -w;
    m[1][1] = -w / lim_q;
    m[1][2] = w;
    for (int k = 1; k <= 40; k++) begin
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++)
          next[i][j] = (term[i][0] * m[0][j] + term[i][1] * m[1][j] + term[i][2] * m[2][j]) / k;
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++) begin
          term[i][j] = next[i][j];
          sum[i][j] += next[i][j];
        end
    end
    for (int i = 0; i < 2; i++) begin
      phi[i][0] = sum[i][0];
      phi[i][1] = sum[i][1];
      gamma[i] = sum[i][2];
    end
  endtask

  // limiting amplifier after the buffer: gain, a pole pair, limiter, and its own loop, which servoes the output to
  // the residual offset times the gain in receive mode and holds its correction in test mode
  task lim_step;
    real own, drive, next1;
    own = (noise_scale != 0.0) ? noise_scale * lim_noise_sigma * 1e-6 * $dist_normal(lim_seed, 0, 1000000) : 0.0;
    drive = lim_gain * (v_od + own - lim_correction);
    next1 = phi[0][0] * lim_state1 + phi[0][1] * lim_state2 + gamma[0] * drive;
    lim_state2 = phi[1][0] * lim_state1 + phi[1][1] * lim_state2 + gamma[1] * drive;
    lim_state1 = next1;
    lim_linear = lim_state1;
    v_line = lim_vlim_v * $tanh(lim_linear / lim_vlim_v);
    if (test !== 1'b1) lim_correction = lim_correction + lim_loop_step * (v_line / lim_gain - lim_offset_v);
  endtask

  // comparator, clocked only in test mode
  // it decides on the falling edge, as the transistor comparator does, and the sequencer takes q at the next falling edge
  always @(negedge clk) begin
    if (ready && test === 1'b1) begin
      real sensed;
      sensed = (swap === 1'b1) ? -v_od : v_od;
      q <= #(comparator_delay_s * 1e9) (sensed + comparator_offset_v
          + noise_scale * comparator_noise_v * 1e-6 * $dist_normal(comparator_seed, 0, 1000000) > 0.0);
    end
  end

endmodule
