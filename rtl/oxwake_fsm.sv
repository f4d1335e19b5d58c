// Oxwake start-up calibration
`timescale 1ns / 1ps

module oxwake_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       data,
  output logic [4:0] code,
  output logic       bb_rst,
  output logic       ct_hold,
  output logic       cal_done
);
  localparam int START_CLOCKS  = 256;
  localparam int PARK_CLOCKS   = 16;
  localparam int SETTLE_CLOCKS = 32;
  localparam int COUNT_CLOCKS  = 256;
  localparam int FINAL_CLOCKS  = 2048;
  localparam int RELEASE_CLOCKS = 256;
  localparam int HALF_COUNT    = 32;
  localparam logic [4:0] LAST_CODE = 5'd31;

  typedef enum logic [2:0] {START, PARK, SETTLE, COUNT, FINAL, DONE} state_t;

  state_t      state;
  logic [10:0] remaining;
  logic [4:0]  sweep_code;
  logic [6:0]  ones;
  logic        found;
  logic [4:0]  first_code;
  logic [4:0]  last_code;
  logic [6:0]  best_count;
  logic [4:0]  best_code;
  logic        data_sampled;
  logic        gated_clk;

  // Stop the clock once calibration is done
  oxwake_clock_gate clock_gate (
    .clk       (clk),
    .enable    (state != DONE),
    .gated_clk (gated_clk)
  );

  // Register the decision half a cycle after the comparator makes it
  always_ff @(negedge gated_clk or negedge rst_n) begin
    if (!rst_n) data_sampled <= 1'b0;
    else        data_sampled <= data;
  end

  // Score of the code under test, with this clock's sample
  logic       sample_now;
  logic [6:0] count_now;
  logic       above_half;
  logic       found_next;
  logic [4:0] first_next;
  logic [4:0] last_next;
  logic [6:0] best_count_next;
  logic [4:0] best_code_next;
  logic [5:0] window_sum;
  logic [4:0] result;

  assign sample_now = (remaining[1:0] == 2'd0);
  assign count_now  = ones + {6'd0, sample_now & data_sampled};
  assign above_half = (count_now > HALF_COUNT[6:0]);

  always_comb begin
    found_next      = found;
    first_next      = first_code;
    last_next       = last_code;
    best_count_next = best_count;
    best_code_next  = best_code;
    if (above_half) begin
      found_next = 1'b1;
      last_next  = sweep_code;
      if (!found) first_next = sweep_code;
    end
    // Keep the lowest code on a tie because the sweep runs upwards
    if (count_now > best_count) begin
      best_count_next = count_now;
      best_code_next  = sweep_code;
    end
  end

  // Round a half-code midpoint up. The window reaches further below the best code than above it
  // at ss_cold, where return loss holds at the best code alone, so rounding down lands one low.
  assign window_sum = {1'b0, first_next} + {1'b0, last_next} + 6'd1;
  assign result     = found_next ? window_sum[5:1] : best_code_next;

  // Step through start, park, settle, count, final and done
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= START;
      remaining  <= 11'(START_CLOCKS - 1);
      sweep_code <= 5'd0;
      ones       <= 7'd0;
      found      <= 1'b0;
      first_code <= 5'd0;
      last_code  <= 5'd0;
      best_count <= 7'd0;
      best_code  <= 5'd0;
      code       <= 5'd0;
      bb_rst     <= 1'b1;
      ct_hold    <= 1'b1;
      cal_done   <= 1'b0;
    end else begin
      remaining <= remaining - 11'd1;
      case (state)
        START: begin
          if (remaining == 11'd0) begin
            state     <= PARK;
            remaining <= 11'(PARK_CLOCKS - 1);
          end
        end

        PARK: begin
          if (remaining == 11'd0) begin
            state     <= SETTLE;
            remaining <= 11'(SETTLE_CLOCKS - 1);
            bb_rst    <= 1'b0;
          end
        end

        SETTLE: begin
          // Step the code one clock after the reset ends, so the baseline is taken before the
          // bank switches and their transient on ct settles inside this step
          if (remaining == 11'(SETTLE_CLOCKS - 1)) code <= sweep_code;
          if (remaining == 11'd0) begin
            state     <= COUNT;
            remaining <= 11'(COUNT_CLOCKS - 1);
            ones      <= 7'd0;
          end
        end

        COUNT: begin
          ones <= count_now;
          if (remaining == 11'd0) begin
            found      <= found_next;
            first_code <= first_next;
            last_code  <= last_next;
            best_count <= best_count_next;
            best_code  <= best_code_next;
            if (sweep_code == LAST_CODE) begin
              state     <= FINAL;
              remaining <= 11'(FINAL_CLOCKS - 1);
              code      <= result;
            end else begin
              state      <= PARK;
              remaining  <= 11'(PARK_CLOCKS - 1);
              sweep_code <= sweep_code + 5'd1;
              code       <= 5'd0;
            end
            bb_rst <= 1'b1;
          end
        end

        FINAL: begin
          // Release ct before the last baseline reset, so the bypass's charge is reset away
          if (remaining == 11'(RELEASE_CLOCKS)) ct_hold <= 1'b0;
          if (remaining == 11'd0) begin
            state    <= DONE;
            bb_rst   <= 1'b0;
            cal_done <= 1'b1;
          end
        end

        DONE: begin
          remaining <= remaining;
        end

        default: state <= START;
      endcase
    end
  end
endmodule
