// Calibration FSM reset test
`timescale 1ns / 1ps

module fsm_reset_tb;
  localparam int PERIOD_NS = 1000;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       data = 1'b1;
  logic [4:0] code;
  logic       bb_rst;
  logic       ct_hold;
  logic       cal_done;
  int         unknowns = 0;
  int         checks = 0;
  int         seed = 7;

  oxwake_fsm dut (.clk(clk), .rst_n(rst_n), .data(data), .code(code), .bb_rst(bb_rst),
                  .ct_hold(ct_hold), .cal_done(cal_done));

  always #(PERIOD_NS / 2) clk = ~clk;

  // Count every unknown output bit
  task automatic check(input string where);
    logic [7:0] outputs;
    int bad;
    outputs = {code, bb_rst, ct_hold, cal_done};
    bad = 0;
    checks++;
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
    if (bad > 0) begin
      unknowns += bad;
      $display("unknown output %s: code %b bb_rst %b ct_hold %b cal_done %b", where, code, bb_rst,
               ct_hold, cal_done);
    end
  endtask

  initial begin
    $display("fsm_reset_tb: reset at power-up, in the sweep and after done");

    // Assert reset at power-up, as the POR does
    #0.1 rst_n = 1'b0;
    #1 check("at power-up under reset");
    repeat (4) begin
      @(negedge clk);
      check("under reset");
    end

    // Check every cycle into the sweep
    #200 rst_n = 1'b1;
    repeat (2000) begin
      @(negedge clk);
      data = 1'($random(seed));
      check("in the sweep");
    end

    // Assert reset in the sweep, then run to done
    #100 rst_n = 1'b0;
    #1 check("reset asserted in the sweep");
    #2000 rst_n = 1'b1;
    repeat (12100) @(negedge clk);
    check("after done");
    if (cal_done !== 1'b1) begin
      unknowns++;
      $display("cal_done not asserted after the full sweep");
    end

    // Assert reset after done, with the clock gated
    #100 rst_n = 1'b0;
    #1 check("reset asserted after done");
    if (cal_done !== 1'b0 || bb_rst !== 1'b1 || ct_hold !== 1'b1 || code !== 5'd0) begin
      unknowns++;
      $display("reset after done did not return to start");
    end
    #3000 rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      check("restart after done");
    end
    $display("%0d checks", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
