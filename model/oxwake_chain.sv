// Oxwake receiver chain, real-number model
`timescale 1ns / 1ps

module oxwake_chain (
  input  logic       clk,
  input  real        emf,
  input  int         channel,
  input  logic [4:0] code,
  input  logic       bb_rst,
  input  logic       listening,
  output logic       data_out,
  output real        bb
);
  localparam int CODES = 32;
  localparam int CHANNELS = 3;

  // Balun and bank, differential gain from half the EMF at 902, 915 and 928 MHz
  real gain [CHANNELS][CODES];

  // Detector, cycle-averaged fall of det_out = k2 a^2 + k4 a^4 for a differential amplitude a,
  // held at its peak past it, with the centre-tap bypass closed through the sweep and open once
  // done
  real k2_cal, k4_cal, tau_env_cal, k2_listen, k4_listen, tau_env_listen;
  real k2, k4, decay_env;

  // Baseband amplifier
  real ota_gain, tau_hp, tau_plus, tau_bw, swing, knee, reach, reset_delay;

  // Comparator and its reference
  real threshold, bb_rest, offset, noise_rms, ktc_rms;

  real step_ns;
  int  seed;
  bit  noisy, sampled_noise;

  // A calibration's parameters may leave out the listening set and the noise figures, and then
  // every run that would read them stops
  bit  has_listening, has_noise, has_ktc;

  real amplitude, drop, envelope, baseline, linear, plus_offset, rest, sensed, drive, bound;
  real decay_env_cal, decay_env_listen, decay_hp, decay_plus, decay_bw;
  real reset_seen;
  logic in_reset;

  // Read the block figures, one "name value" pair a line
  task automatic load(input string path);
    int file, status, index, which;
    string name, line;
    real value;
    int seen, listening_seen, noise_seen, ktc_seen;
    seen = 0;
    listening_seen = 0;
    noise_seen = 0;
    ktc_seen = 0;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        $display("error: unreadable line in %s: %s", path, line);
        $fatal(1);
      end
      seen++;
      if (name == "k2_listen" || name == "k4_listen" || name == "tau_env_listen") listening_seen++;
      if ($sscanf(name, "gain%dc%d", which, index) == 2 && which < CHANNELS && index < CODES)
        gain[which][index] = value;
      else if (name == "k2_cal") k2_cal = value;
      else if (name == "k4_cal") k4_cal = value;
      else if (name == "tau_env_cal") tau_env_cal = value;
      else if (name == "k2_listen") k2_listen = value;
      else if (name == "k4_listen") k4_listen = value;
      else if (name == "tau_env_listen") tau_env_listen = value;
      else if (name == "ota_gain") ota_gain = value;
      else if (name == "tau_hp") tau_hp = value;
      else if (name == "tau_plus") tau_plus = value;
      else if (name == "tau_bw") tau_bw = value;
      else if (name == "swing") swing = value;
      else if (name == "knee") knee = value;
      else if (name == "reach") reach = value;
      else if (name == "reset_delay") reset_delay = value;
      else if (name == "threshold") threshold = value;
      else if (name == "bb_rest") bb_rest = value;
      else if (name == "noise_rms") begin
        noise_rms = value;
        noise_seen++;
      end
      else if (name == "ktc_rms") begin
        ktc_rms = value;
        ktc_seen++;
      end
      else begin
        $display("error: unknown parameter %s in %s", name, path);
        $fatal(1);
      end
    end
    $fclose(file);
    if (listening_seen != 0 && listening_seen != 3 || noise_seen > 1 || ktc_seen > 1) begin
      $display("error: %s holds %0d of the 3 listening figures, %0d noise_rms and %0d ktc_rms", path,
               listening_seen, noise_seen, ktc_seen);
      $fatal(1);
    end
    has_listening = (listening_seen == 3);
    has_noise = (noise_seen == 1);
    has_ktc = (ktc_seen == 1);
    if (seen != CHANNELS * CODES + 13 + listening_seen + noise_seen + ktc_seen) begin
      $display("error: %0d parameters in %s, expected %0d", seen, path,
               CHANNELS * CODES + 13 + listening_seen + noise_seen + ktc_seen);
      $fatal(1);
    end
  endtask

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) begin
      $display("error: no +params=FILE");
      $fatal(1);
    end
    load(path);
    if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 20.0;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    noisy = $test$plusargs("noise");
    sampled_noise = $test$plusargs("ktc");
    if (noisy && !has_noise || sampled_noise && !has_ktc) begin
      $display("error: +noise or +ktc asked of %s, which holds no noise_rms or ktc_rms", path);
      $fatal(1);
    end
    decay_env_cal    = $exp(-step_ns * 1e-9 / tau_env_cal);
    decay_env_listen = has_listening ? $exp(-step_ns * 1e-9 / tau_env_listen) : 0.0;
    decay_hp   = $exp(-step_ns * 1e-9 / tau_hp);
    decay_plus = $exp(-step_ns * 1e-9 / tau_plus);
    decay_bw   = $exp(-step_ns * 1e-9 / tau_bw);
    envelope = 0.0;
    baseline = 0.0;
    linear = 0.0;
    plus_offset = 0.0;
    bb = 0.0;
    rest = bb_rest;
    data_out = 1'b0;
    in_reset = 1'b1;
    reset_seen = 0.0;
  end

  // The reset switches open one RC delay after bb_rst falls
  always @(negedge bb_rst) reset_seen = $realtime;

  // Advance the chain by one step, half a step off the clock's edges
  initial begin
    #(0.5);
    #(step_ns / 2.0);
    forever begin
      in_reset = bb_rst || ($realtime - reset_seen < reset_delay * 1e9);

      // The listening set is taken from done on, although ct reaches its listening level only
      // through its feed. bb_out's listening rest from vref is counted in the threshold error.
      if (listening === 1'b1 && !has_listening) begin
        $display("error: the chain listens, and its parameters hold no detector swept with the bypass open");
        $fatal(1);
      end
      if (listening === 1'b1) begin
        k2 = k2_listen;
        k4 = k4_listen;
        decay_env = decay_env_listen;
        rest = 0.0;
      end else begin
        k2 = k2_cal;
        k4 = k4_cal;
        decay_env = decay_env_cal;
        rest = bb_rest;
      end

      amplitude = gain[channel][code] * emf / 2.0;

      // Hold the fall at its peak where a negative k4 would fold the quartic over. The fit
      // covers the small amplitudes only, and a carrier past the peak still pulls det_out down.
      if (k4 < 0.0 && amplitude * amplitude > k2 / (-2.0 * k4))
        amplitude = $sqrt(k2 / (-2.0 * k4));
      drop = k2 * amplitude * amplitude + k4 * amplitude * amplitude * amplitude * amplitude;
      envelope = drop + (envelope - drop) * decay_env;

      // Baseline reset: the input capacitor takes the present level, the output returns to vref
      if (in_reset) begin
        baseline = envelope;
        linear = 0.0;
        plus_offset = sampled_noise ? ktc_rms * gauss() : 0.0;
      end else begin
        // Past the output's reach the summing node leaves vref, so the DC path across Cf sees
        // no more of the envelope than the output can reach
        sensed = envelope;
        if (sensed > baseline + reach / ota_gain) sensed = baseline + reach / ota_gain;
        if (sensed < baseline - reach / ota_gain) sensed = baseline - reach / ota_gain;
        baseline = sensed + (baseline - sensed) * decay_hp;
        plus_offset = plus_offset * decay_plus;
        drive = ota_gain * (envelope - baseline) + plus_offset;
        linear = drive + (linear - drive) * decay_bw;

        // A clipped amplifier holds no state beyond its drive, so it leaves the clip as the
        // drive falls and settles through tau_bw only from within its reach
        bound = (drive < 0.0) ? -drive : drive;
        if (bound < reach) bound = reach;
        if (linear > bound) linear = bound;
        if (linear < -bound) linear = -bound;
      end

      // Soft limit of the output swing
      bb = linear / ((1.0 + (((linear < 0.0) ? -linear : linear) / swing) ** knee) ** (1.0 / knee));
      #(step_ns);
    end
  end

  // Return to the listening rest, as the chain stands long after its last burst
  task automatic settle();
    envelope = 0.0;
    baseline = 0.0;
    linear = 0.0;
    plus_offset = 0.0;
    bb = 0.0;
  endtask

  // StrongARM decision on the rising clock edge
  always @(posedge clk) begin
    real sampled;
    sampled = bb + rest + offset + (noisy ? noise_rms * gauss() : 0.0);
    data_out <= (sampled > threshold);
  end
endmodule
