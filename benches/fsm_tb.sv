// Calibration FSM testbench
`timescale 1ns / 1ps

module fsm_tb;
  localparam int PERIOD_NS    = 1000;
  localparam int PARK_CLOCKS  = 16;
  localparam int SETTLE_CLOCKS = 32;
  localparam int STEP_CLOCKS  = PARK_CLOCKS + SETTLE_CLOCKS + 256;
  localparam int SWEEP_CLOCKS = 256 + 32 * STEP_CLOCKS;
  localparam int DONE_CLOCKS  = SWEEP_CLOCKS + 2048;
  localparam int RELEASE_AT   = DONE_CLOCKS - 256;
  localparam int CASES        = 8;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       data = 1'b0;
  logic [4:0] code;
  logic       bb_rst;
  logic       ct_hold;
  logic       cal_done;

  oxwake_fsm dut (.clk(clk), .rst_n(rst_n), .data(data), .code(code), .bb_rst(bb_rst),
                  .ct_hold(ct_hold), .cal_done(cal_done));

  always #(PERIOD_NS / 2) clk = ~clk;

  int counts [CASES][32];
  int answer [CASES];
  string label [CASES];
  int failures = 0;
  int reported = 0;

  task automatic fail(input string message);
    failures++;
    if (reported < 20) $display("FAIL %s", message);
    reported++;
  endtask

  // Reference rule: midpoint of the codes above half count, else the first best code
  function automatic int reference_code(input int which);
    int first = -1, last = -1, best = 0, best_count = 0;
    for (int k = 0; k < 32; k++) begin
      if (counts[which][k] > 32) begin
        if (first < 0) first = k;
        last = k;
      end
      if (counts[which][k] > best_count) begin
        best_count = counts[which][k];
        best = k;
      end
    end
    return (first >= 0) ? (first + last + 1) >> 1 : best;
  endfunction

  // Fill the case table
  task automatic window(input int which, input int low, input string values);
    int start = 0, position = low;
    string field;
    for (int i = 0; i <= values.len(); i++) begin
      if (i == values.len() || values[i] == " ") begin
        if (i > start) begin
          field = values.substr(start, i - 1);
          counts[which][position] = field.atoi();
          position++;
        end
        start = i + 1;
      end
    end
  endtask

  initial begin
    for (int c = 0; c < CASES; c++)
      for (int k = 0; k < 32; k++) counts[c][k] = 0;

    label[0] = "middle window";
    window(0, 10, "10 25 40 55 64 64 64 60 48 36 20 5");
    answer[0] = 16;
    label[1] = "window touching code 0";
    window(1, 0, "64 64 50 40 20");
    answer[1] = 2;
    label[2] = "window touching code 31";
    window(2, 27, "20 40 64 64 64");
    answer[2] = 30;
    label[3] = "split window";
    window(3, 4, "20 40 50 45 30 10");
    window(3, 21, "30 40 50 34 12");
    answer[3] = 15;
    label[4] = "no code above half count";
    window(4, 7, "12 28 30 29 20");
    window(4, 18, "25 29 30 22");
    answer[4] = 9;
    label[5] = "counts of exactly 32 and 33";
    window(5, 3, "32 32 32 32 32 32");
    window(5, 14, "33 33 33");
    answer[5] = 15;
    label[6] = "counts of exactly 32 only";
    window(6, 3, "31 32 32 32 32 32");
    answer[6] = 4;
    label[7] = "all zero";
    answer[7] = 0;
  end

  // Expected outputs after the n-th rising edge since reset release
  task automatic expected(input int which, input int n, output int exp_code, output int exp_rst,
                          output int exp_hold, output int exp_done);
    int t, k, p;
    exp_done = 0;
    exp_hold = (n < RELEASE_AT) ? 1 : 0;
    if (n < 256 + PARK_CLOCKS) begin
      exp_code = 0;
      exp_rst  = 1;
    end else if (n < SWEEP_CLOCKS) begin
      t = n - 256;
      k = (t - 1) / STEP_CLOCKS;
      p = (t - 1) % STEP_CLOCKS;
      if (p >= PARK_CLOCKS - 1 && p <= STEP_CLOCKS - 2) begin
        exp_code = (p == PARK_CLOCKS - 1) ? 0 : k;
        exp_rst  = 0;
      end else begin
        exp_code = 0;
        exp_rst  = 1;
      end
    end else if (n < DONE_CLOCKS) begin
      exp_code = reference_code(which);
      exp_rst  = 1;
    end else begin
      exp_code = reference_code(which);
      exp_rst  = 0;
      exp_done = 1;
    end
  endtask

  // Decision that follows the n-th rising edge, spread so that code k gives counts[k] ones
  function automatic logic decision(input int which, input int n);
    int t, k, p, group;
    if (n < 256) return 1'b1;
    t = n - 256;
    k = t / STEP_CLOCKS;
    p = t % STEP_CLOCKS;
    if (k > 31) return n[0];
    if (p < PARK_CLOCKS + SETTLE_CLOCKS) return 1'b1;
    group = (p - PARK_CLOCKS - SETTLE_CLOCKS) / 4;
    return ((group + 1) * counts[which][k] / 64) > (group * counts[which][k] / 64);
  endfunction

  // Run every case from reset to well past done
  int gated_edges;
  bit count_gated = 0;
  always @(posedge dut.gated_clk) if (count_gated) gated_edges++;

  initial begin
    int exp_code, exp_rst, exp_hold, exp_done, frozen;
    $display("fsm_tb: %0d cases", CASES);
    #1;
    for (int c = 0; c < CASES; c++) begin
      if (reference_code(c) != answer[c])
        fail($sformatf("%s: reference rule gives %0d, known answer %0d", label[c],
                       reference_code(c), answer[c]));
      rst_n = 1'b0;
      data  = 1'b0;
      repeat (3) @(posedge clk);
      // Check that the bypass is held closed while reset is asserted
      if (ct_hold !== 1'b1) fail($sformatf("%s: ct_hold %b under reset, expected 1", label[c], ct_hold));
      #300 rst_n = 1'b1;
      for (int n = 1; n <= DONE_CLOCKS + 200; n++) begin
        @(posedge clk);
        #10;
        expected(c, n, exp_code, exp_rst, exp_hold, exp_done);
        if (code !== 5'(exp_code) || bb_rst !== 1'(exp_rst) || ct_hold !== 1'(exp_hold) ||
            cal_done !== 1'(exp_done))
          fail($sformatf("%s: edge %0d: code %0d bb_rst %b ct_hold %b cal_done %b, expected %0d %0d %0d %0d",
                         label[c], n, code, bb_rst, ct_hold, cal_done, exp_code, exp_rst, exp_hold,
                         exp_done));
        data = decision(c, n);
        if (n == DONE_CLOCKS + 2) begin
          gated_edges = 0;
          count_gated = 1;
        end
      end
      count_gated = 0;
      if (gated_edges != 0)
        fail($sformatf("%s: %0d gated clock edges after done", label[c], gated_edges));
      frozen = code;
      if (frozen !== answer[c])
        fail($sformatf("%s: code %0d, known answer %0d", label[c], frozen, answer[c]));
      else
        $display("case %s: code %0d as expected", label[c], frozen);
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
