// Calibration FSM inside the chain model
`timescale 1ns / 1ps

module fsm_model_tb;
  localparam real PERIOD_NS = 1000.0;
  localparam int LIMIT_CLOCKS = 13000;
  localparam int HOLD_CLOCKS = 200;
  localparam int CASES = 5;

  logic       clk = 1'b0;
  logic       rst_n;
  real        emf = 0.0;
  logic [4:0] code;
  logic       bb_rst;
  logic       ct_hold;
  logic       cal_done;
  logic       data_out;
  real        bb;
  int         failures = 0;

  oxwake_fsm fsm (.clk(clk), .rst_n(rst_n), .data(data_out), .code(code), .bb_rst(bb_rst),
                  .ct_hold(ct_hold), .cal_done(cal_done));

  oxwake_chain chain (.clk(clk), .emf(emf), .channel(1), .code(code), .bb_rst(bb_rst),
                      .listening(cal_done), .data_out(data_out), .bb(bb));

  // Assert reset with an edge, as the POR does, so the FSM's outputs are known from the start
  initial #0.1 rst_n = 1'b0;

  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  function automatic real source_emf(input real dbm);
    return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  // Gains at 915 MHz for each case, each with a known settling code
  task automatic shape(input int which, output string label, output real pilot_dbm, output int answer);
    for (int k = 0; k < 32; k++) begin
      case (which)
        0: chain.gain[1][k] = 2.0 + 4.0 * $exp(-0.5 * ((k - 11) / 3.0) ** 2);
        1: chain.gain[1][k] = (k >= 19 && k <= 26) ? 6.0 : 1.0;
        2: chain.gain[1][k] = 6.0 * $exp(-0.5 * (k / 2.5) ** 2) + 1.0;
        3: chain.gain[1][k] = 2.0 + 4.0 * $exp(-0.5 * ((k - 11) / 3.0) ** 2);
        default: chain.gain[1][k] = 1.0 + 0.2 * k;
      endcase
    end
    case (which)
      0: begin label = "peak at code 11"; pilot_dbm = -40.9; answer = 11; end
      1: begin label = "flat top from 19 to 26"; pilot_dbm = -40.9; answer = 23; end
      // The park baseline is taken at code 0, so a peak there leaves no code above half count
      2: begin label = "peak at code 0"; pilot_dbm = -40.9; answer = 0; end
      3: begin label = "pilot too weak for any code"; pilot_dbm = -60.0; answer = 0; end
      default: begin label = "gain rising to code 31"; pilot_dbm = -40.9; answer = 23; end
    endcase
  endtask

  initial begin
    string label;
    real pilot_dbm;
    int answer, clocks, frozen, changes;
    $display("fsm_model_tb: %0d cases", CASES);
    #1;
    for (int which = 0; which < CASES; which++) begin
      shape(which, label, pilot_dbm, answer);
      rst_n = 1'b0;
      emf = source_emf(pilot_dbm);
      repeat (20) @(posedge clk);
      #300 rst_n = 1'b1;

      // Run the calibration, then end the pilot as the bench does before done
      clocks = 0;
      while (cal_done !== 1'b1 && clocks < LIMIT_CLOCKS) begin
        @(posedge clk);
        clocks++;
        if (fsm.state == fsm.FINAL && fsm.remaining == 11'd1024) emf = 0.0;
      end
      if (cal_done !== 1'b1) begin
        fail($sformatf("%s: cal_done not asserted in %0d clocks", label, LIMIT_CLOCKS));
        continue;
      end
      if (code !== 5'(answer)) fail($sformatf("%s: settled on code %0d, known answer %0d", label, code, answer));
      else $display("case %s: code %0d as expected", label, code);

      // Hold the code, the baseline and the centre tap after done
      frozen = code;
      changes = 0;
      repeat (HOLD_CLOCKS) begin
        @(posedge clk);
        if (code !== 5'(frozen)) changes++;
        if (bb_rst !== 1'b0 || ct_hold !== 1'b0 || cal_done !== 1'b1)
          fail($sformatf("%s: bb_rst %b ct_hold %b cal_done %b after done", label, bb_rst, ct_hold, cal_done));
      end
      if (changes != 0) fail($sformatf("%s: code moved on %0d clocks after done", label, changes));
    end
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
