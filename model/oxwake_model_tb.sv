// Oxwake chain model with the calibration FSM
`timescale 1ns / 1ps

module oxwake_model_tb;
  localparam real PERIOD_NS = 1000.0;
  localparam real FIRST_EDGE_NS = 500.0;
  localparam real BIT_NS = 4000.0;
  localparam real SOURCE_OHM = 50.0;
  localparam int LIMIT_CLOCKS = 13000;
  localparam int PARK_CLOCKS = 16;
  localparam int SETTLE_CLOCKS = 32;
  localparam int SAMPLES = 64;
  localparam int PRBS_PERIOD = 511;
  localparam int BURST_LIMIT = 1024;
  localparam logic [7:0] PATTERN = 8'b10110010;

  logic       clk = 1'b0;
  logic       rst_n;
  real        emf = 0.0;
  int         channel = 1;
  logic [4:0] code;
  logic [4:0] fsm_code;
  logic [4:0] held_code = 5'd0;
  logic       bb_rst;
  logic       fsm_bb_rst;
  logic       held_bb_rst = 1'b1;
  logic       held_listening = 1'b0;
  logic       listening;
  logic       ct_hold;
  logic       cal_done;
  logic       data_out;
  logic       use_fsm = 1'b0;
  real        bb;
  string      mode;

  oxwake_fsm fsm (.clk(clk), .rst_n(rst_n), .data(data_out), .code(fsm_code), .bb_rst(fsm_bb_rst),
                  .ct_hold(ct_hold), .cal_done(cal_done));

  assign code   = use_fsm ? fsm_code : held_code;
  assign bb_rst = use_fsm ? fsm_bb_rst : held_bb_rst;
  // Without the listening set the chain stays in its sweep state, and the calibration ends at done
  assign listening = use_fsm ? cal_done && chain.has_listening : held_listening;

  oxwake_chain chain (.clk(clk), .emf(emf), .channel(channel), .code(code), .bb_rst(bb_rst),
                      .listening(listening), .data_out(data_out), .bb(bb));

  // Assert reset with an edge, as the POR does, so the FSM's outputs are known from the start
  initial #0.1 rst_n = 1'b0;

  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Available EMF of a matched 50 ohm source
  function automatic real source_emf(input real dbm);
    return $sqrt(8.0 * SOURCE_OHM * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real margin();
    return chain.bb + chain.rest + chain.offset - chain.threshold;
  endfunction

  function automatic real plusarg_real(input string format, input real fallback);
    real value;
    if (!$value$plusargs(format, value)) value = fallback;
    return value;
  endfunction

  // Send bits with each start 500 ns after a rising edge, judged at its third and fourth edges.
  // A PRBS9 burst starts phase bits into the sequence.
  task automatic send(input real level, input int bits, input bit prbs, input int phase, input int dump,
                      output int errors);
    logic [8:0] lfsr;
    logic bit_value;
    int wrong;
    real first, second, level_first, plateau;
    lfsr = 9'h1ff;
    for (int index = 0; index < phase % PRBS_PERIOD; index++) lfsr = {lfsr[7:0], lfsr[8] ^ lfsr[4]};
    plateau = 0.0;
    errors = 0;
    @(posedge clk);
    #(FIRST_EDGE_NS);
    for (int index = 0; index < bits; index++) begin
      if (prbs) begin
        bit_value = lfsr[8];
        lfsr = {lfsr[7:0], lfsr[8] ^ lfsr[4]};
      end else begin
        bit_value = PATTERN[7 - index % 8];
      end
      emf = bit_value ? level : 0.0;
      wrong = 0;
      @(posedge clk);
      @(posedge clk);
      @(posedge clk);
      first = margin();
      level_first = bb;
      #1 wrong += (data_out !== bit_value);
      @(posedge clk);
      second = margin();
      if (!prbs && index == 3) plateau = (level_first + bb) / 2.0;
      #1 wrong += (data_out !== bit_value);
      errors += (wrong != 0);
      if (dump != 0) $fdisplay(dump, "%0d %.6e %.6e", bit_value, first, second);
      #(FIRST_EDGE_NS - 1);
    end
    emf = 0.0;
    if (!prbs && bits > 3) $display("plateau_mv = %.4f", plateau * 1e3);
  endtask

  // Calibration from power-up, then data after done
  task automatic calibrate();
    real pilot, pilot_end, por, data_level, first_bb, done_at, final_at, release_at, gap_peak;
    int counts [32];
    int samples, ones, errors, idle_ones, changes;
    logic [4:0] frozen;
    pilot = source_emf(plusarg_real("pilot_dbm=%f", -42.1));
    pilot_end = plusarg_real("pilot_end_us=%f", 11000.0) * 1e3;
    por = plusarg_real("por_us=%f", 800.0) * 1e3;
    data_level = source_emf(plusarg_real("data_dbm=%f", -35.0));
    use_fsm = 1'b1;
    emf = pilot;
    fork
      begin
        #(pilot_end);
        emf = 0.0;
      end
    join_none
    #(por);
    rst_n = 1'b1;
    final_at = -1.0;
    release_at = -1.0;

    // Follow the sweep and record each code's count and its baseband at the first and last sample
    for (int clocks = 0; clocks < LIMIT_CLOCKS && cal_done !== 1'b1; clocks++) begin
      @(posedge clk);
      if (fsm.state == fsm.COUNT) begin
        if (fsm.remaining == 11'd255) first_bb = bb;
        if (fsm.remaining == 11'd0) begin
          counts[fsm.sweep_code] = fsm.count_now;
          $display("count%0d = %0d", fsm.sweep_code, fsm.count_now);
          $display("bb_first%0d_mv = %.3f", fsm.sweep_code, first_bb * 1e3);
          $display("bb_last%0d_mv = %.3f", fsm.sweep_code, bb * 1e3);
          if (fsm.sweep_code == 5'd31) final_at = $realtime;
        end
      end
      if (release_at < 0.0 && final_at > 0.0 && ct_hold === 1'b0) release_at = $realtime;
    end
    if (cal_done !== 1'b1) begin
      $display("error: cal_done not asserted in %0d clocks", LIMIT_CLOCKS);
      $fatal(1);
    end
    done_at = $realtime;
    frozen = code;
    $display("code = %0d", code);
    $display("por_us = %.3f", por / 1e3);
    $display("pilot_end_us = %.3f", pilot_end / 1e3);
    $display("final_us = %.3f", final_at / 1e3);
    $display("release_us = %.3f", release_at / 1e3);
    $display("done_us = %.3f", done_at / 1e3);
    if (!chain.has_listening) return;

    // Idle after done, then the pattern, with the code watched throughout
    changes = 0;
    fork
      forever begin
        @(code);
        changes++;
      end
    join_none
    idle_ones = 0;
    gap_peak = 0.0;
    for (int clocks = 0; clocks < 50; clocks++) begin
      @(posedge clk);
      #1 idle_ones += data_out;
      if ((bb < 0.0 ? -bb : bb) > gap_peak) gap_peak = (bb < 0.0 ? -bb : bb);
    end
    send(data_level, 32, 1'b0, 0, 0, errors);
    $display("idle_ones = %0d", idle_ones);
    $display("idle_peak_mv = %.3f", gap_peak * 1e3);
    $display("handover_errors = %0d", errors);
    $display("code_changes = %0d", changes + (code !== frozen));
  endtask

  // One park, settle and count at a held code, as the FSM runs it
  task automatic count_once();
    int held, ones;
    if (!$value$plusargs("code=%d", held)) begin
      $display("error: no +code=N");
      $fatal(1);
    end
    held_code = 5'd0;
    held_bb_rst = 1'b1;
    emf = source_emf(plusarg_real("dbm=%f", -42.1));
    repeat (PARK_CLOCKS) @(posedge clk);
    held_bb_rst = 1'b0;
    @(posedge clk);
    held_code = held[4:0];
    repeat (SETTLE_CLOCKS - 1) @(posedge clk);
    ones = 0;
    for (int sample = 0; sample < SAMPLES; sample++) begin
      repeat (4) @(negedge clk);
      ones += data_out;
    end
    $display("count = %0d", ones);
  endtask

  // Bursts at a held code from the listening state, with no reset before them. Each burst starts
  // from rest, as one that comes long after the last, and bits further into PRBS9 than the one before.
  task automatic bits_once();
    int held, bits, bursts, errors, total, dump;
    real level;
    string path;
    if (!$value$plusargs("code=%d", held)) begin
      $display("error: no +code=N");
      $fatal(1);
    end
    if (!$value$plusargs("bits=%d", bits)) bits = 64;
    if (!$value$plusargs("bursts=%d", bursts)) bursts = 1;
    if (bits < 1 || bursts < 1) begin
      $display("error: %0d bursts of %0d bits", bursts, bits);
      $fatal(1);
    end
    dump = 0;
    if ($value$plusargs("dump=%s", path)) begin
      dump = $fopen(path, "w");
      if (dump == 0) begin
        $display("error: cannot write %s", path);
        $fatal(1);
      end
    end
    level = source_emf(plusarg_real("dbm=%f", -42.0));
    held_code = held[4:0];
    held_bb_rst = 1'b0;
    held_listening = 1'b1;
    repeat (PARK_CLOCKS) @(posedge clk);
    total = 0;
    for (int burst = 0; burst < bursts; burst++) begin
      chain.settle();
      send(level, bits, !$test$plusargs("pattern"), burst * bits, dump, errors);
      total += errors;
    end
    if (dump != 0) $fclose(dump);
    $display("bits = %0d", bits * bursts);
    $display("errors = %0d", total);
  endtask

  // One burst from the listening state, each bit at its own level from a file of "bit dBm" lines,
  // with bb at the bit's two judged decisions written a line a bit
  task automatic burst_once();
    int held, file, dump, status, count, bit_value;
    int values [BURST_LIMIT];
    real levels [BURST_LIMIT];
    real dbm, first;
    string path, target, line;
    if (!$value$plusargs("code=%d", held) || !$value$plusargs("burst=%s", path)
        || !$value$plusargs("dump=%s", target)) begin
      $display("error: burst mode needs +code=N, +burst=FILE and +dump=FILE");
      $fatal(1);
    end
    dump = $fopen(target, "w");
    file = $fopen(path, "r");
    if (file == 0 || dump == 0) begin
      $display("error: cannot open %s or %s", path, target);
      $fatal(1);
    end
    count = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%d %f", bit_value, dbm) != 2 || bit_value < 0 || bit_value > 1
          || count == BURST_LIMIT) begin
        $display("error: unreadable bit or more than %0d bits in %s: %s", BURST_LIMIT, path, line);
        $fatal(1);
      end
      values[count] = bit_value;
      levels[count] = dbm;
      count++;
    end
    $fclose(file);
    if (count == 0) begin
      $display("error: no bits in %s", path);
      $fatal(1);
    end
    held_code = held[4:0];
    held_bb_rst = 1'b0;
    held_listening = 1'b1;
    repeat (PARK_CLOCKS) @(posedge clk);
    chain.settle();
    @(posedge clk);
    #(FIRST_EDGE_NS);
    for (int index = 0; index < count; index++) begin
      emf = values[index] ? source_emf(levels[index]) : 0.0;
      repeat (3) @(posedge clk);
      first = bb;
      @(posedge clk);
      $fdisplay(dump, "%0d %.6e %.6e", values[index], first, bb);
      #(FIRST_EDGE_NS);
    end
    emf = 0.0;
    $fclose(dump);
    $display("bits = %0d", count);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "calibrate";
    if ($value$plusargs("channel=%d", channel) && (channel < 0 || channel > 2)) begin
      $display("error: channel %0d outside 0 to 2", channel);
      $fatal(1);
    end
    #1;
    if (mode == "calibrate") calibrate();
    else if (mode == "count") count_once();
    else if (mode == "bits") bits_once();
    else if (mode == "burst") burst_once();
    else begin
      $display("error: unknown mode %s", mode);
      $fatal(1);
    end
    $finish;
  end
endmodule
