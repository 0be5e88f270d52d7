// =============================================================================
// kotep_model.sv       model top, cases and calibration logic
// =============================================================================

module kotep_model;
  import kotep_params::*;

  // ---------------------------------------------------------------------------
  // Time step and run settings
  // ---------------------------------------------------------------------------

  localparam int  STEP_PS  = 25;
  localparam real STEP     = STEP_PS * 1e-12;
  localparam real RELEASE  = 100e-9;    // reset release
  localparam real REF_PIN  = 4e-9;      // first reference edge at the pin
  localparam real SETTLED  = 2e-6;      // tail of a run in which the phase error is reported
  localparam int  CTRL_AT  = 4;         // clk cycles after release of a CTRL write

  // ---------------------------------------------------------------------------
  // Plusargs
  // ---------------------------------------------------------------------------

  string case_name, params_path, out_path;
  real   stop_us;
  int    seed, ctrl, has_ctrl;
  int    mode_start, mode_restart, lose_mode;
  real   rail_fast, drift_ppm_us, drift_ppm, drift_us;
  real   lose_us, lose_ns, slip_us, amp_drift, amp_drift_us, amp_scale, kick_v, kick_us;
  int    slips;
  int    step_band, step_cycles;
  real   step_vctl, step_phase;

  function automatic int mode_arg(string name, int fallback);
    int degrees, mode;
    if (!$value$plusargs({name, "=%d"}, degrees)) return fallback;
    mode = mode_from_degrees(degrees);
    if (mode < 0) $fatal(1, "+%s=%0d is not one of 45, -45, 135, -135", name, degrees);
    return mode;
  endfunction

  function automatic real real_arg(string name, real fallback);
    real value;
    return $value$plusargs({name, "=%f"}, value) ? value : fallback;
  endfunction

  // ---------------------------------------------------------------------------
  // Signals
  // ---------------------------------------------------------------------------

  logic tick = 0;
  logic clk = 0, rst_n = 0;
  logic fb_half, amp_ok, vctl_lo, vctl_hi, mode_rot, mode_odd;
  logic reg_we = 0;
  logic [3:0] reg_addr = 4'd3;
  logic [7:0] reg_wdata = 0, reg_rdata;
  logic [3:0] logic_band, logic_amp, logic_core_en;
  logic logic_cp_en, logic_preset;
  logic locked, lock_lost, band_fail, amp_fail, mode_fail;

  logic [3:0] band, amp, core_en;
  logic cp_en, preset;
  logic bypass = 0, open_loop = 0;

  real  vctl, vzero, phase, frequency, amplitude, peak, current, phase_error;
  real  ref_start = REF_PIN, start_cycles = 0, start_level = 0, start_amplitude = 0;
  real  frequency_scale = 1, amplitude_scale = 1, kick_level = 0;
  logic kill = 0, kick = 0, check_phase = 0;
  int   mode, starts, forced_mode = -1, swallow_total = 0;
  int   fb_count, phase_count;
  real  fb_time;

  // Run record and disturbances
  real  first_lock = -1, last_lock = -1, first_loss = -1, vctl_lock = 0, error_peak = 0, since;
  int   locks = 0, band_lock = -1, amp_lock = -1, band_last = -1, amp_last = -1, loop_closes = 0;
  real  vctl_at_preset = -1;
  real  count_offset_first = 1e9, count_offset_relock = 1e9;
  real  vctl_history [192];
  int   history_place = 0;
  logic [3:0] band_seen = 4'd8;
  logic locked_seen = 0, lost_seen = 0, cp_en_seen = 0, preset_seen = 1, lose_pending = 0;
  int   starts_at_kill = 0;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  kotep_osc #(.STEP(STEP)) oscillator (
    .tick, .band, .amp, .core_en, .vctl, .forced_mode, .kill,
    .frequency_scale, .amplitude_scale, .start_amplitude, .phase, .frequency, .amplitude, .mode, .starts);

  kotep_divider #(.STEP(STEP)) divider (
    .tick, .phase, .amplitude, .start_cycles, .swallow_total, .fb_half, .fb_count, .fb_time);

  kotep_pfd #(.STEP(STEP)) detector (
    .tick, .ref_start, .fb_count, .fb_time, .cp_en, .vctl, .check_phase, .current, .phase_error,
    .phase_count);

  kotep_filter #(.STEP(STEP)) filter (
    .tick, .current, .preset, .kick, .kick_level, .start_level, .vctl, .vzero);

  kotep_amp_sense #(.STEP(STEP)) amp_sense (.tick, .clk, .amplitude, .peak, .amp_ok);

  kotep_mode_latch mode_latch (.tick, .mode, .amplitude, .mode_rot, .mode_odd);

  kotep_vctl_flags flags (.tick, .clk, .vctl, .vctl_lo, .vctl_hi);

  kotep_cal logic_block (
    .clk, .rst_n, .fb_half, .amp_ok, .vctl_lo, .vctl_hi, .mode_rot, .mode_odd,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .band(logic_band), .amp(logic_amp), .core_en(logic_core_en), .cp_en(logic_cp_en),
    .vctl_preset(logic_preset), .locked, .lock_lost, .band_fail, .amp_fail, .mode_fail);

  // The step and tune cases run with the logic bypassed
  assign band    = bypass ? 4'(step_band) : logic_band;
  assign amp     = bypass ? 4'd15 : logic_amp;
  assign core_en = bypass ? 4'hF : logic_core_en;
  assign cp_en   = bypass ? !open_loop : logic_cp_en;
  assign preset  = bypass ? 1'b0 : logic_preset;

  // ---------------------------------------------------------------------------
  // Set-up
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "no +params=FILE given");
    if (!kotep_params::load(params_path)) $fatal(1, "%s", kotep_params::error_text);
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME given");
    if (!$value$plusargs("out=%s", out_path)) out_path = "";
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    f_ref = real_arg("f_ref", f_ref);
    has_ctrl = $value$plusargs("ctrl=%h", ctrl);

    // Faults and forced modes; the lock case starts in -45 degrees, so that
    // its lock time holds one mode restart
    mode_start   = mode_arg("mode_start", case_name == "lock" ? MODE_M45 : -1);
    mode_restart = mode_arg("mode_restart", -1);
    lose_mode    = mode_arg("lose_mode", -1);
    rail_fast    = real_arg("rail_fast", 0);
    drift_ppm_us = real_arg("drift_ppm_us", 0);
    drift_ppm    = real_arg("drift_ppm", 0);
    drift_us     = real_arg("drift_us", 1);
    lose_us      = real_arg("lose_us", -1);
    lose_ns      = real_arg("lose_ns", 5);
    slip_us      = real_arg("slip_us", -1);
    if (!$value$plusargs("slips=%d", slips)) slips = 3;
    amp_drift    = real_arg("amp_drift", 1);
    amp_drift_us = real_arg("amp_drift_us", 1);
    amp_scale    = real_arg("amp_scale", 1);
    kick_v       = real_arg("kick_v", -1);
    kick_us      = real_arg("kick_us", 1);
    amplitude_scale = amp_scale;

    if (case_name == "step") begin
      if (!$value$plusargs("band=%d", step_band)) $fatal(1, "+case=step needs +band=B");
      if (step_band < 0 || step_band > 15) $fatal(1, "+band=%0d is not a band code", step_band);
      if (!$value$plusargs("vctl0=%f", step_vctl)) $fatal(1, "+case=step needs +vctl0=V");
      if (!$value$plusargs("phase0_s=%f", step_phase)) $fatal(1, "+case=step needs +phase0_s=T");
      if (!$value$plusargs("cycles=%d", step_cycles)) $fatal(1, "+case=step needs +cycles=N");
      if (out_path == "") $fatal(1, "+case=step needs +out=FILE");
      if (step_phase > 3e-9 || step_phase < -3e-9) $fatal(1, "+phase0_s=%g is outside 3 ns", step_phase);
      stop_us = real_arg("stop_us", (step_cycles + 1) / f_ref * 1e6 + 0.1);
      start_step();
    end else if (case_name == "tune") begin
      if (!$value$plusargs("band=%d", step_band)) $fatal(1, "+case=tune needs +band=B");
      if (step_band < 0 || step_band > 15) $fatal(1, "+band=%0d is not a band code", step_band);
      if (!$value$plusargs("vctl0=%f", step_vctl)) $fatal(1, "+case=tune needs +vctl0=V");
      stop_us     = real_arg("stop_us", 1);
      bypass      = 1;
      open_loop   = 1;
      start_level = step_vctl;
    end else if (case_name == "lock" || case_name == "run") begin
      stop_us = real_arg("stop_us", 60);
      start_level  = 0;
      start_cycles = (seed * 7.31) - $floor(seed * 7.31 / 32) * 32;
    end else
      $fatal(1, "unknown case %s", case_name);
  end

  // First feedback edge at the detector phase0_s after the first reference edge
  task automatic start_step();
    real f0, crossing;
    bypass          = 1;
    start_level     = step_vctl;
    start_amplitude = amp_code[15];
    f0              = kotep_params::frequency(step_band, step_vctl, MODE_P45);
    crossing        = STEP + 4e-9;
    ref_start       = crossing + t_div - step_phase;
    start_cycles    = n_div - f0 * (crossing - STEP);
  endtask

  // ---------------------------------------------------------------------------
  // Time, reference and clk_logic
  // ---------------------------------------------------------------------------

  initial forever begin
    #1 tick = 0;
    #(STEP_PS - 1) tick = 1;
  end

  real now, next_ref;
  int  ref_edges = 0;

  always @(posedge tick) begin
    now = $realtime * 1e-12;
    next_ref = REF_PIN + ref_edges / f_ref;
    if (now >= next_ref) begin
      ref_edges++;
      clk <= !clk;
    end
    if (now >= RELEASE) rst_n <= 1;
    if (now >= stop_us * 1e-6) finish();
    if (case_name == "lock" && first_lock >= 0 && now >= first_lock + 1e-6) finish();
  end

  // ---------------------------------------------------------------------------
  // Register access
  // ---------------------------------------------------------------------------

  int cycles_since_release = 0;

  always @(posedge clk) begin
    if (rst_n) cycles_since_release <= cycles_since_release + 1;
    if (has_ctrl && cycles_since_release == CTRL_AT) begin
      reg_we    <= 1;
      reg_addr  <= 4'd0;
      reg_wdata <= 8'(ctrl);
    end else begin
      reg_we    <= 0;
      reg_addr  <= 4'd3;
    end
  end

  // ---------------------------------------------------------------------------
  // vctl at the start of the first band count
  // ---------------------------------------------------------------------------

  // The search starts at band 8 and leaves it for 12 or 4 at the end of its
  // first count, which began W = 192 cycles before.
  always @(posedge clk) begin
    if (band_seen == 4'd8 && (band == 4'd12 || band == 4'd4) && !bypass) begin
      if (count_offset_first > 1e8)
        count_offset_first = vctl_history[history_place] - vmid;
      else if (first_loss >= 0 && count_offset_relock > 1e8)
        count_offset_relock = vctl_history[history_place] - vmid;
    end
    band_seen = band;
    vctl_history[history_place] = vctl;
    history_place = (history_place + 1) % 192;
  end

  // ---------------------------------------------------------------------------
  // Interface rules of the logic
  // ---------------------------------------------------------------------------

  always @(posedge clk) if (rst_n && !bypass) begin
    assert (!(cp_en && preset)) else $error("cp_en and vctl_preset both high");
    assert (!cp_en || core_en == 4'hF) else $error("cp_en high with tails %b", core_en);
    assert (!locked || cp_en) else $error("locked with the loop open");
  end

  // ---------------------------------------------------------------------------
  // Record of the run
  // ---------------------------------------------------------------------------

  real moment;

  always @(posedge tick) begin
    moment = $realtime * 1e-12;

    if (locked && !locked_seen) begin
      locks++;
      if (first_lock < 0) begin
        first_lock = moment;
        band_lock  = band;
        amp_lock   = amp;
        vctl_lock  = vctl;
      end
      last_lock   = moment;
      band_last   = band;
      amp_last    = amp;
      check_phase <= 1;
    end
    if (!locked) check_phase <= 0;
    locked_seen = locked;

    if (lock_lost && !lost_seen && first_loss < 0) first_loss = moment;

    // Level that the filter's nodes share when the preset first closes after a lock
    if (preset && !preset_seen && first_lock >= 0 && vctl_at_preset < 0)
      vctl_at_preset = (c1 * vzero + (c2 + c_vctl) * vctl) / (c1 + c2 + c_vctl);
    preset_seen = preset;
    lost_seen = lock_lost;

    if (moment > stop_us * 1e-6 - SETTLED && phase_count > 0 && locked)
      if ((phase_error < 0 ? -phase_error : phase_error) > error_peak)
        error_peak = phase_error < 0 ? -phase_error : phase_error;

    // Loop railed fast: from the first loop close, the oscillator runs
    // rail_fast above the target even with vctl at 0 V
    if (cp_en && !cp_en_seen) begin
      loop_closes++;
      if (loop_closes == 1 && rail_fast != 0 && !bypass)
        frequency_scale <= n_div * f_ref * (1 + rail_fast) / kotep_params::frequency(band, 0.0, mode);
    end
    cp_en_seen = cp_en;

    // Mode of each start of the cores
    if (lose_pending && !kill && starts > starts_at_kill) lose_pending = 0;
    if (kill || lose_pending)
      forced_mode <= lose_mode;
    else if (starts == 0)
      forced_mode <= mode_start;
    else
      forced_mode <= mode_restart;

    faults();
  end

  // ---------------------------------------------------------------------------
  // Disturbances after the first lock
  // ---------------------------------------------------------------------------

  task automatic faults();
    real drift;
    if (first_lock < 0) return;
    since = (moment - first_lock) * 1e6;

    // Slow frequency drift, which the loop tracks until vctl reaches a flag
    if (drift_ppm_us != 0 && since > drift_us && rail_fast == 0) begin
      drift = drift_ppm_us * (since - drift_us);
      if ((drift_ppm > 0 && drift > drift_ppm) || (drift_ppm < 0 && drift < drift_ppm)) drift = drift_ppm;
      frequency_scale <= 1 + drift * 1e-6;
    end

    // Oscillation lost for lose_ns, restarting by itself in lose_mode
    if (lose_us >= 0 && since >= lose_us && since < lose_us + lose_ns * 1e-3) begin
      if (!lose_pending) begin
        check_phase    <= 0;
        starts_at_kill = starts;
      end
      kill         <= 1;
      lose_pending = 1;
    end else
      kill <= 0;

    // Cycle slips: the divider drops feedback edges
    if (slip_us >= 0 && since >= slip_us && swallow_total == 0) begin
      swallow_total <= slips;
      check_phase   <= 0;
    end

    // Amplitude falling below the trip while locked
    if (amp_drift != 1 && since >= amp_drift_us)
      amplitude_scale <= since >= amp_drift_us + 1 ? amp_drift : 1 + (amp_drift - 1) * (since - amp_drift_us);

    // Both filter nodes forced to kick_v for one step
    kick <= 0;
    if (kick_v >= 0 && since >= kick_us) begin
      kick        <= 1;
      kick_level  <= kick_v;
      check_phase <= 0;
      kick_v      = -1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Results
  // ---------------------------------------------------------------------------

  function automatic string number(real value, real scale, int valid);
    return valid ? $sformatf("%0.4f", value * scale) : "nan";
  endfunction

  logic finished = 0;

  task automatic finish();
    if (finished) return;
    finished = 1;
    if (case_name == "step") begin
      write_offsets();
      $display("cycles = %0d", step_cycles);
      $display("charge_first_c = %0.6e", charge_first);
      $finish;
      return;
    end
    if (case_name == "tune") begin
      if (feedback_edges.size() < 3) $fatal(1, "fewer than three feedback edges");
      $display("f_osc_hz = %0.6e", n_div * (feedback_edges.size() - 1)
                                     / (feedback_edges[$] - feedback_edges[0]));
      $display("mode = %0d", mode_degrees(mode));
      $finish;
      return;
    end
    $display("lock_us = %s", number(first_lock - RELEASE, 1e6, first_lock >= 0));
    $display("band = %0d", band_lock);
    $display("amp = %0d", amp_lock);
    $display("vctl_lock = %s", number(vctl_lock, 1, first_lock >= 0));
    $display("restarts = %0d", reg_rdata[7:5]);
    if (case_name == "run") begin
      $display("locks = %0d", locks);
      $display("relock_us = %s", number(last_lock - RELEASE, 1e6, last_lock >= 0));
      $display("band_relock = %0d", band_last);
      $display("amp_relock = %0d", amp_last);
      $display("lost_us = %s", number(first_loss - RELEASE, 1e6, first_loss >= 0));
      $display("vctl_at_preset = %s", number(vctl_at_preset, 1, vctl_at_preset >= 0));
      $display("count_offset_first = %s", number(count_offset_first, 1, count_offset_first < 1e8));
      $display("count_offset_relock = %s", number(count_offset_relock, 1, count_offset_relock < 1e8));
      $display("locked = %0d", locked);
      $display("lock_lost = %0d", lock_lost);
      $display("band_fail = %0d", band_fail);
      $display("amp_fail = %0d", amp_fail);
      $display("mode_fail = %0d", mode_fail);
      $display("mode = %0d", mode_degrees(mode));
      $display("band_final = %0d", band);
      $display("amp_final = %0d", amp);
      $display("vctl_final = %0.4f", vctl);
      $display("phase_error_ps = %s", number(error_peak, 1e12, locked));
      $display("starts = %0d", starts);
    end
    if (case_name == "lock" && first_lock < 0) $fatal(1, "never locked in %0g us", stop_us);
    $finish;
  endtask

  // ---------------------------------------------------------------------------
  // Step case output
  // ---------------------------------------------------------------------------

  real feedback_edges [$], charge_first = 0;
  int  feedback_seen = 0;
  logic charge_taken = 0;

  // Edges after the first 100 ns, and the filter's charge from the first
  // detector cycle, taken before the second reference edge
  always @(posedge tick) if (bypass) begin
    if (fb_count != feedback_seen) begin
      if (fb_time > 100e-9 || !open_loop) feedback_edges.push_back(fb_time);
      feedback_seen = fb_count;
    end
    if (!charge_taken && $realtime * 1e-12 >= ref_start + 0.6 / f_ref) begin
      charge_first = c1 * vzero + (c2 + c_vctl) * vctl - (c1 + c2 + c_vctl) * step_vctl;
      charge_taken = 1;
    end
  end

  task automatic write_offsets();
    int  file, place;
    real reference, best, offset;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "cannot write %s", out_path);
    $fwrite(file, "cycle,feedback_minus_reference_s\n");
    for (int k = 0; k < step_cycles; k++) begin
      reference = ref_start + k / f_ref;
      best = 1;
      foreach (feedback_edges[j]) begin
        offset = feedback_edges[j] - reference;
        if ((offset < 0 ? -offset : offset) < (best < 0 ? -best : best)) best = offset;
      end
      if (best == 1) $fatal(1, "no feedback edge near reference edge %0d", k);
      $fwrite(file, "%0d,%0.6e\n", k, best);
    end
    $fclose(file);
  endtask

endmodule
