// Calibration against per-code decisions
`timescale 1ns / 1ps

module oxwake_cal_harness;
  localparam int PERIOD_NS = 1000;
  localparam int LIMIT_CLOCKS = 12500;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       data;
  logic [4:0] code;
  logic       bb_rst;
  logic       ct_hold;
  logic       cal_done;
  logic       decision [32];
  string      path;

  oxwake_fsm fsm (.clk(clk), .rst_n(rst_n), .data(data), .code(code), .bb_rst(bb_rst),
                  .ct_hold(ct_hold), .cal_done(cal_done));

  always #(PERIOD_NS / 2) clk = ~clk;

  // The baseline reset holds the baseband at vref, below the threshold
  assign data = !bb_rst && decision[code];

  initial begin
    if (!$value$plusargs("decisions=%s", path)) begin
      $display("error: no +decisions=FILE");
      $fatal(1);
    end
    for (int k = 0; k < 32; k++) decision[k] = 1'bx;
    $readmemb(path, decision);
    for (int k = 0; k < 32; k++)
      if (decision[k] !== 1'b0 && decision[k] !== 1'b1) begin
        $display("error: decision of code %0d missing in %s", k, path);
        $fatal(1);
      end

    #0.1 rst_n = 1'b0;
    #2300 rst_n = 1'b1;
    for (int n = 0; n < LIMIT_CLOCKS; n++) begin
      @(posedge clk);
      if (cal_done === 1'b1) begin
        $display("code = %0d", code);
        $display("done_clocks = %0d", n + 1);
        $finish;
      end
    end
    $display("error: cal_done not asserted in %0d clocks", LIMIT_CLOCKS);
    $fatal(1);
  end
endmodule
