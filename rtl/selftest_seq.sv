`timescale 1ns / 1ps

module selftest_seq #(
    parameter int WAIT = 32,
    parameter int SETTLE = 2,
    parameter int VOTES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       force_en,
    input  logic [3:0] force_code,
    input  logic       q,
    output logic       test,
    output logic       swap,
    output logic [3:0] dac,
    output logic       dac_en,
    output logic       busy,
    output logic       done,
    output logic       pass,
    output logic [3:0] code
);

  localparam int STEP = SETTLE + VOTES;
  localparam int WAIT_BITS = $clog2(WAIT + 1);
  localparam int TICK_BITS = $clog2(STEP + 1);
  localparam int VOTE_BITS = $clog2(VOTES + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLING,
    SEARCH,
    CHECK,
    FORCED
  } state_t;

  state_t state;
  logic start_last;
  logic [WAIT_BITS-1:0] wait_count;
  logic [TICK_BITS-1:0] tick;
  logic [VOTE_BITS-1:0] ones;
  logic [3:0] sar;
  logic [3:0] bit_sel;
  logic [3:0] c1;
  logic [3:0] c2;
  logic [1:0] check_index;
  logic flip_ok;

  function automatic logic [3:0] low_code(input logic [3:0] a, input logic [3:0] b);
    logic [3:0] lowest;
    lowest = (a < b) ? a : b;
    return (lowest == 4'd0) ? 4'd0 : lowest - 4'd1;
  endfunction

  function automatic logic [3:0] high_code(input logic [3:0] a, input logic [3:0] b);
    logic [3:0] highest;
    highest = (a > b) ? a : b;
    return (highest >= 4'd14) ? 4'd15 : highest + 4'd2;
  endfunction

  // q is taken at the falling edge that starts the next decision, a whole period after its own,
  // since a decision within microvolts of the threshold takes over 4 ns at ss_cold; the comparator's
  // latch holds q until the next decision resolves
  logic q_held;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) q_held <= 1'b0;
    else q_held <= q;
  end

  // majority of the votes, the last one taken straight from q_held
  logic [VOTE_BITS:0] ones_now;
  logic decision;
  assign ones_now = {1'b0, ones} + {{VOTE_BITS{1'b0}}, q_held};
  assign decision = (ones_now > (VOTE_BITS + 1)'(VOTES / 2)) ^ swap;

  // each search result is the floor of its own threshold, so ties round up
  logic [3:0] mean_code;
  assign mean_code = 4'(({1'b0, c1} + {1'b0, c2} + 5'd1) >> 1);

  logic [3:0] sar_next;
  assign sar_next = decision ? sar : (sar | bit_sel);

  // the check's first code for either outcome of the last trial, registered while the trial runs,
  // so that q_held, taken half a period before the edge, only selects one
  logic [3:0] low_if_kept;
  logic [3:0] low_if_set;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_if_kept <= 4'd0;
      low_if_set <= 4'd0;
    end else begin
      low_if_kept <= low_code(c1, sar);
      low_if_set <= low_code(c1, sar | bit_sel);
    end
  end

  logic flip_now;
  assign flip_now = flip_ok & (decision == check_index[0]);

  logic [1:0] check_next;
  assign check_next = check_index + 2'd1;

  logic trial_end;
  assign trial_end = tick == TICK_BITS'(STEP);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      start_last <= 1'b0;
      wait_count <= '0;
      tick <= '0;
      ones <= '0;
      sar <= 4'd0;
      bit_sel <= 4'd0;
      c1 <= 4'd0;
      c2 <= 4'd0;
      check_index <= 2'd0;
      flip_ok <= 1'b0;
      test <= 1'b0;
      swap <= 1'b0;
      dac <= 4'd0;
      dac_en <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      code <= 4'd0;
    end else begin
      start_last <= start;

      // a forced code abandons a running sequence and keeps the last result
      if (force_en) begin
        state <= FORCED;
        test <= 1'b1;
        dac_en <= 1'b1;
        swap <= 1'b0;
        dac <= force_code;
        busy <= 1'b0;
      end else begin
        case (state)
          FORCED: begin
            state <= IDLE;
            test <= 1'b0;
            dac_en <= 1'b0;
            dac <= 4'd0;
          end

          IDLE: begin
            if (start && !start_last) begin
              state <= SETTLING;
              test <= 1'b1;
              dac_en <= 1'b1;
              swap <= 1'b0;
              dac <= 4'b1000;
              busy <= 1'b1;
              done <= 1'b0;
              pass <= 1'b0;
              code <= 4'd0;
              wait_count <= WAIT_BITS'(1);
            end
          end

          // offset loop filter settles before the first trial
          SETTLING: begin
            if (wait_count >= WAIT_BITS'(WAIT)) begin
              state <= SEARCH;
              tick <= TICK_BITS'(1);
              ones <= '0;
              sar <= 4'd0;
              bit_sel <= 4'b1000;
            end else begin
              wait_count <= wait_count + 1'b1;
            end
          end

          // successive approximation, swap low then swap high
          SEARCH: begin
            if (trial_end) begin
              if (bit_sel == 4'b0001) begin
                if (!swap) begin
                  c1 <= sar_next;
                  swap <= 1'b1;
                  sar <= 4'd0;
                  bit_sel <= 4'b1000;
                  dac <= 4'b1000;
                end else begin
                  c2 <= sar_next;
                  state <= CHECK;
                  check_index <= 2'd0;
                  flip_ok <= 1'b1;
                  swap <= 1'b0;
                  dac <= decision ? low_if_kept : low_if_set;
                end
              end else begin
                sar <= sar_next;
                bit_sel <= bit_sel >> 1;
                dac <= sar_next | (bit_sel >> 1);
              end
            end
          end

          // flip check one code beyond each side, low then high, in each order
          CHECK: begin
            if (trial_end) begin
              flip_ok <= flip_now;
              if (check_index == 2'd3) begin
                state <= IDLE;
                test <= 1'b0;
                dac_en <= 1'b0;
                swap <= 1'b0;
                dac <= 4'd0;
                busy <= 1'b0;
                done <= 1'b1;
                code <= mean_code;
                pass <= flip_now && (mean_code >= 4'd3) && (mean_code <= 4'd12)
                    && (c1 != 4'd0) && (c1 != 4'd15) && (c2 != 4'd0) && (c2 != 4'd15);
              end else begin
                check_index <= check_next;
                swap <= check_next[1];
                dac <= check_next[0] ? high_code(c1, c2) : low_code(c1, c2);
              end
            end
          end

          default: state <= IDLE;
        endcase

        // trial timing and votes, shared by the search and the check
        if (state == SEARCH || state == CHECK) begin
          if (trial_end) begin
            tick <= TICK_BITS'(1);
            ones <= '0;
          end else begin
            tick <= tick + 1'b1;
            if (tick > TICK_BITS'(SETTLE)) ones <= ones + q_held;
          end
        end
      end
    end
  end

endmodule
