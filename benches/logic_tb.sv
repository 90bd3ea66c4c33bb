// ----------------------------------------------------------------------
// logic_tb.sv   self-checking bench of ttd_cal around a channel model
// ----------------------------------------------------------------------
`timescale 1ns/1ps
module logic_tb;

  localparam real PERIOD_NS    = 200.0;   // clk and the calibration tone, 5 MHz
  localparam real HALF_NS      = PERIOD_NS / 2.0;
  localparam real TONE_ZERO_NS = 100.0;   // a rising zero crossing of the tone: a rising clk edge
  localparam real PI           = 3.14159265358979;
  localparam real PEAK_MV      = 100.0;   // 200 mVpp: 2 pi f A = 3.14 mV/ns
  localparam real SLOPE_MV_NS  = 2.0 * PI * PEAK_MV / PERIOD_NS;
  localparam real SETTLE_NS    = 250.0;   // a trial's settling before the channel shows it
  localparam real LATCH_NS     = 20.0;    // latch clock to dec
  localparam int  WAIT_CYCLES  = 12;      // start-up wait before the search
  localparam int  DONE_CYCLES  = 38;      // whole calibration

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'bx;                 // the latch has not been clocked yet
  logic [3:0] code_in = 4'd5;
  logic [3:0] code_out;
  logic [5:0] bias_code;
  logic       swap, lclk, cal_done;

  ttd_cal dut (.*);

  always #(HALF_NS) clk = ~clk;

  int failures = 0;

  // ====================================================================
  // channel model
  // ====================================================================
  // corners: 0 ss_1v7_0c, 1 tt, 2 ff_1v9_85c
  string corner_name = "tt";
  real   law_exponent = 0.30;   // S8 delay against the tail current: I ** -law_exponent
  real   law_units_half = 2.943; // tail current, in code-0 units, at which S8 is half a period
  real   line_mv = 0.0;         // offset at the S8 output, after B0 (the swap leaves it)
  real   latch_mv = 0.0;        // latch offset, referred to its input

  // The exponent is least at the slow corner. The currents put the crossing
  // at codes 51.4, 29.4 and 8.4, near the calibrated codes of the channel.
  task automatic set_corner(int corner);
    if (corner == 0) begin
      corner_name = "ss_1v7_0c";  law_exponent = 0.25; law_units_half = 6.601;
    end else if (corner == 1) begin
      corner_name = "tt";         law_exponent = 0.30; law_units_half = 2.943;
    end else begin
      corner_name = "ff_1v9_85c"; law_exponent = 0.35; law_units_half = 1.361;
    end
  endtask

  // DAC transfer: every code raises the tail current by the same share
  // (3.74 % at tt, within 0.06 % of geometric over the 64 codes in the
  // dac_transfer bench)
  localparam real DAC_STEP = 1.0374;

  // code-to-delay law, the only one in the bench, in units of the code-0 current
  function automatic real s8_delay_ns(real code);
    real units;
    if (code <= 0.0) code = 0.0;
    if (code >= 63.0) code = 63.0;
    units = DAC_STEP ** code;
    return HALF_NS * ((units / law_units_half) ** (-law_exponent));
  endfunction

  // S8 output at time t for a trial that the channel shows
  function automatic real s8_mv(real t_ns, real code, logic swapped);
    real tone;
    tone = PEAK_MV * $sin(2.0 * PI * (t_ns - TONE_ZERO_NS - s8_delay_ns(code)) / PERIOD_NS);
    return (swapped ? -tone : tone) + line_mv;
  endfunction

  function automatic logic latch_decision(real s8_out_mv);
    return (s8_out_mv + latch_mv) > 0.0;
  endfunction

  // the trial the channel shows: a code (and swap) that has stood SETTLE_NS
  logic [5:0] shown_code = 6'd0, prior_code = 6'd0;
  logic       shown_swap = 1'b0, prior_swap = 1'b0;
  realtime    trial_since = 0;

  always @(bias_code or swap) begin
    prior_code  = shown_code;
    prior_swap  = shown_swap;
    shown_code  = bias_code;
    shown_swap  = swap;
    trial_since = $realtime;
  end

  always @(posedge lclk) begin
    logic d;
    if ($realtime - trial_since >= SETTLE_NS)
      d = latch_decision(s8_mv($realtime, shown_code, shown_swap));
    else
      d = latch_decision(s8_mv($realtime, prior_code, prior_swap));
    #(LATCH_NS) dec = d;
  end

  // --------------------------------------------------------------------
  // what the model expects, found without the search's structure
  // --------------------------------------------------------------------
  // the decision that keeps a trial: a positive sample in the first pass, a
  // negative one in the second (swapped) pass
  function automatic logic model_keep(int code, logic second, logic inverted);
    logic d;
    d = latch_decision(s8_mv(TONE_ZERO_NS, code, second));
    return (second && inverted) ? !d : d;
  endfunction

  // a pass ends at the highest code that it keeps (0 when it keeps none),
  // since a higher code only shortens the delay
  function automatic int model_pass(logic second, logic inverted);
    int c;
    c = 0;
    for (int k = 1; k < 64; k++)
      if (model_keep(k, second, inverted)) c = k;
    return c;
  endfunction

  function automatic int mean_up(int a, int b);
    return (a + b + 1) / 2;
  endfunction

  // the code, in fractions of a step, at which S8 is half a period
  function automatic real ideal_code();
    real lo, hi, mid;
    lo = 0.0;
    hi = 63.0;
    if (s8_delay_ns(lo) <= HALF_NS) return lo;
    if (s8_delay_ns(hi) >= HALF_NS) return hi;
    repeat (50) begin
      mid = (lo + hi) / 2.0;
      if (s8_delay_ns(mid) > HALF_NS) lo = mid;
      else hi = mid;
    end
    return (lo + hi) / 2.0;
  endfunction

  // the six trials of a pass that ends at `code`, most significant bit first
  function automatic int trial_of(int code, int bit_index);
    return ((code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
  endfunction

  // ====================================================================
  // reset test: no unknown output once reset has first been asserted,
  // checked on every edge of clk and rst_n and on every output change
  // ====================================================================
  int reset_x_outputs = 0;
  int reset_checks = 0;
  bit reset_seen = 1'b0;

  always @(negedge rst_n) #0.01 reset_seen = 1'b1;

  always @(clk or rst_n or code_out or bias_code or swap or lclk or cal_done)
    if (reset_seen) begin
      reset_checks++;
      // one output at a time: $isunknown of a concatenation misreads in this Icarus
      if ((^code_out) === 1'bx || (^bias_code) === 1'bx || (^swap) === 1'bx
          || (^lclk) === 1'bx || (^cal_done) === 1'bx) begin
        reset_x_outputs++;
        if (reset_x_outputs <= 10)
          $display("unknown output at %0t: code_out %b bias_code %b swap %b lclk %b cal_done %b",
                   $time, code_out, bias_code, swap, lclk, cal_done);
      end
    end

  // ====================================================================
  // code_out: 8 while calibrating or in reset, code_in once cal_done is high
  // ====================================================================
  int forced_checks = 0, forced_wrong = 0;
  int through_checks = 0, through_wrong = 0;
  bit wiggle = 1'b0;   // code_in changes every cycle while a calibration runs

  task automatic check_code_out();
    if (!reset_seen) return;
    if (rst_n === 1'b0 || cal_done === 1'b0) begin
      forced_checks++;
      if (code_out !== 4'd8) begin
        forced_wrong++;
        if (forced_wrong <= 5) $display("code_out %b, not 8, while calibrating at %0t", code_out, $time);
      end
    end else begin
      through_checks++;
      if (code_out !== code_in) begin
        through_wrong++;
        if (through_wrong <= 5) $display("code_out %b against code_in %b at %0t", code_out, code_in, $time);
      end
    end
  endtask

  always @(posedge clk) #1 check_code_out();
  always @(negedge clk) #1 check_code_out();
  always @(posedge clk) if (wiggle) begin
    #37 code_in = code_in + 4'd7;
    #1 check_code_out();
  end

  // ====================================================================
  // record of one calibration, from the release of rst_n
  // ====================================================================
  bit         recording = 1'b0;
  realtime    release_at = 0;
  realtime    done_at = 0;
  int         done_seen = 0;

  // trials: code and swap after each change, with cal_done and the time
  int         trials = 0;
  logic [5:0] trial_code [0:127];
  logic       trial_swap [0:127];
  logic       trial_done [0:127];
  realtime    trial_at   [0:127];
  int         changes_clk_high = 0;    // all runs

  task automatic log_trial(realtime at);
    if (trials > 0 && trial_code[trials - 1] === bias_code && trial_swap[trials - 1] === swap
        && trial_done[trials - 1] === cal_done)
      return;
    if (trials < 128) begin
      trial_code[trials] = bias_code;
      trial_swap[trials] = swap;
      trial_done[trials] = cal_done;
      trial_at[trials]   = at;
    end
    trials++;
  endtask

  always @(bias_code or swap or cal_done)
    if (recording && rst_n === 1'b1) begin
      realtime at;
      logic clk_then;
      at = $realtime;
      clk_then = clk;
      #0.01;   // let the other outputs of the same edge settle
      if (clk_then !== 1'b0) changes_clk_high++;
      log_trial(at);
    end

  always @(posedge cal_done)
    if (recording && done_seen == 0) begin
      done_seen = 1;
      done_at = $realtime;
    end

  // latch clock: rises with clk, for a whole clk pulse, only while calibrating
  int      lclk_run = 0;                  // rising edges in this run
  realtime lclk_rise [0:127];
  realtime lclk_last_rise = 0;
  int      lclk_outside = 0;              // all runs: in reset, in the wait, after cal_done, between runs
  int      lclk_off_clk = 0;              // all runs: rose with clk low
  int      lclk_runt = 0;                 // all runs: a pulse shorter than clk's high time

  always @(posedge lclk) begin
    lclk_last_rise = $realtime;
    if (clk !== 1'b1) lclk_off_clk++;
    if (reset_seen && (!recording || rst_n !== 1'b1 || cal_done === 1'b1
        || $realtime < release_at + WAIT_CYCLES * PERIOD_NS)) begin
      lclk_outside++;
      if (lclk_outside <= 5) $display("lclk edge outside the search at %0t", $time);
    end
    if (recording) begin
      if (lclk_run < 128) lclk_rise[lclk_run] = $realtime;
      lclk_run++;
    end
  end

  always @(negedge lclk)
    if (rst_n === 1'b1 && $realtime - lclk_last_rise < HALF_NS - 0.01) lclk_runt++;

  // ====================================================================
  // a calibration and what it gave
  // ====================================================================
  logic [5:0] got_code;           // bias_code after cal_done
  int         got_pass1 [0:5];    // observed trials of each pass
  int         got_pass2 [0:5];
  int         got_n1, got_n2, got_final;
  real        got_cycles;         // release to cal_done, in clk periods
  int         got_lclk;           // latch edges of the run
  bit         got_lclk_gapless;   // a latch edge at every clk edge between the first and the last
  real        got_settle_min;     // shortest time from a trial to the latch edge that decides it
  int         runs = 0, runs_unfinished = 0, runs_lclk_wrong = 0;
  real        all_cycles_min = 1e9, all_cycles_max = 0, all_settle_min = 1e9;
  int         all_lclk_min = 999, all_lclk_max = 0;

  task automatic start_record();
    trials = 0;
    lclk_run = 0;
    done_seen = 0;
    release_at = $realtime;
    recording = 1'b1;
    log_trial($realtime);     // the first trial stands from reset
  endtask

  task automatic finish_record();
    int k;
    realtime deciding;
    wiggle = 1'b1;
    for (k = 0; k < 4 * (DONE_CYCLES + 6) && cal_done !== 1'b1; k++) #(PERIOD_NS / 4);
    wiggle = 1'b0;
    code_in = 4'd5;
    repeat (6) @(posedge clk);   // no latch edge and no code change after cal_done
    recording = 1'b0;
    runs++;

    got_code = bias_code;
    got_n1 = 0;
    got_n2 = 0;
    got_final = 0;
    for (k = 0; k < trials && k < 128; k++)
      if (trial_done[k] === 1'b1) got_final++;
      else if (trial_swap[k] === 1'b0) begin
        if (got_n1 < 6) got_pass1[got_n1] = trial_code[k];
        got_n1++;
      end else begin
        if (got_n2 < 6) got_pass2[got_n2] = trial_code[k];
        got_n2++;
      end

    if (done_seen) got_cycles = (done_at - release_at) / PERIOD_NS;
    else begin
      got_cycles = -1;
      runs_unfinished++;
    end

    got_lclk = lclk_run;
    got_lclk_gapless = (lclk_run > 0 && lclk_run <= 128)
                     && ((lclk_rise[lclk_run - 1] - lclk_rise[0]) / PERIOD_NS + 1.0 > lclk_run - 0.01)
                     && ((lclk_rise[lclk_run - 1] - lclk_rise[0]) / PERIOD_NS + 1.0 < lclk_run + 0.01);
    if (!(got_lclk_gapless && got_lclk >= 23 && got_lclk <= 24)) runs_lclk_wrong++;

    // settling: each change of trial is decided by the last latch edge before it
    got_settle_min = 1e9;
    for (k = 1; k < trials && k < 128; k++) begin
      deciding = -1;
      for (int e = 0; e < lclk_run && e < 128; e++)
        if (lclk_rise[e] < trial_at[k]) deciding = lclk_rise[e];
      if (deciding >= 0 && deciding - trial_at[k - 1] < got_settle_min)
        got_settle_min = deciding - trial_at[k - 1];
    end

    if (done_seen) begin
      if (got_cycles < all_cycles_min) all_cycles_min = got_cycles;
      if (got_cycles > all_cycles_max) all_cycles_max = got_cycles;
    end
    if (got_settle_min < all_settle_min) all_settle_min = got_settle_min;
    if (got_lclk < all_lclk_min) all_lclk_min = got_lclk;
    if (got_lclk > all_lclk_max) all_lclk_max = got_lclk;
  endtask

  // reset values, at once (the reset is asynchronous)
  int reset_value_wrong = 0;
  function automatic bit reset_values();
    return bias_code === 6'd32 && code_out === 4'd8 && swap === 1'b0 && lclk === 1'b0
           && cal_done === 1'b0;
  endfunction

  // a full calibration: reset for at least two periods, release at a phase of clk
  task automatic calibrate(real release_phase_ns);
    rst_n = 1'b0;
    #0.01 if (!reset_values()) reset_value_wrong++;
    repeat (2) @(posedge clk);
    #(release_phase_ns);
    if (!reset_values()) reset_value_wrong++;
    rst_n = 1'b1;
    start_record();
    finish_record();
  endtask

  // ====================================================================
  // judging
  // ====================================================================
  // the observed trials of pass 1 or 2
  function automatic int got_trial(int which, int k);
    return which == 1 ? got_pass1[k] : got_pass2[k];
  endfunction

  function automatic string pass_text(int which);
    string s;
    int n;
    n = which == 1 ? got_n1 : got_n2;
    s = "";
    for (int k = 0; k < 6 && k < n; k++) s = {s, $sformatf("%0s%0d", k ? "," : "", got_trial(which, k))};
    if (n > 6) s = {s, $sformatf(" and %0d more", n - 6)};
    return s;
  endfunction

  // the observed trials of a pass are those of a search that ends at `code`
  function automatic bit pass_matches(int which, int code);
    if ((which == 1 ? got_n1 : got_n2) != 6) return 0;
    for (int k = 0; k < 6; k++)
      if (got_trial(which, k) != trial_of(code, 5 - k)) return 0;
    return 1;
  endfunction

  task automatic report(string name, bit ok, string figures);
    if (!ok) failures++;
    $display("case %0s %0s %0s", name, ok ? "PASS" : "MISS", figures);
  endtask

  // the calibration gave the model's passes and their mean rounded up
  int  exp_c1, exp_c2, exp_code;
  real exp_ideal;

  task automatic expect_model();
    exp_c1 = model_pass(1'b0, 1'b1);
    exp_c2 = model_pass(1'b1, 1'b1);
    exp_code = mean_up(exp_c1, exp_c2);
    exp_ideal = ideal_code();
  endtask

  function automatic bit run_right();
    return done_seen && got_final == 1 && got_code == exp_code
           && pass_matches(1, exp_c1) && pass_matches(2, exp_c2);
  endfunction

  function automatic string run_text();
    return $sformatf("%0s line %0.1f mV latch %0.1f mV: c1 %0d c2 %0d expected %0d applied %0d, pass 1 trials %0s, pass 2 trials %0s, done after %0.2f cycles",
                     corner_name, line_mv, latch_mv, exp_c1, exp_c2, exp_code, got_code,
                     pass_text(1), pass_text(2), got_cycles);
  endfunction

  task automatic set_offsets(real line, real latch);
    line_mv = line;
    latch_mv = latch;
  endtask

  // ====================================================================
  // cases
  // ====================================================================
  real phases [0:7] = '{37.0, 151.3, 99.9, 0.3, 199.0, 60.0, 10.0, 120.5};
  int  phase_next = 0;

  function automatic real next_phase();
    phase_next = (phase_next + 1) % 8;
    return phases[phase_next];
  endfunction

  string names [0:2] = '{"ss", "tt", "ff"};

  initial begin
    real   line, latch, error;
    int    c2_plain, sweep_runs, sweep_wrong, k;
    bit    ok, abort_ok;

    // power-up: clk runs, rst_n high, the registers unknown; reset comes later
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b0;

    // ---- the applied code within one step of the ideal code
    for (int c = 0; c < 3; c++) begin
      set_corner(c);
      set_offsets(0.0, 0.0);
      expect_model();
      calibrate(next_phase());
      error = got_code - exp_ideal;
      report({"ideal_code_", names[c]}, run_right() && error <= 1.0 && error >= -1.0,
             $sformatf("ideal %0.2f error %0.2f steps (step %0.2f ns); %0s",
                       exp_ideal, error, s8_delay_ns(exp_ideal) - s8_delay_ns(exp_ideal + 1.0), run_text()));
    end

    // ---- offsets of 5 mV at the S8 output: the passes split, their mean stays
    for (int c = 0; c < 3; c++) begin
      set_corner(c);
      set_offsets(3.5, 1.5);
      expect_model();
      calibrate(next_phase());
      error = got_code - exp_ideal;
      report({"offsets_cancel_", names[c]}, run_right() && exp_c1 >= exp_c2 && error <= 1.0 && error >= -1.0,
             $sformatf("ideal %0.2f error %0.2f steps, offset %0.2f ns; %0s",
                       exp_ideal, error, (line_mv + latch_mv) / SLOPE_MV_NS, run_text()));
    end

    // ---- passes an odd number apart: the mean is a half and rounds up
    set_corner(1);
    latch = 0.0;
    set_offsets(0.0, latch);
    expect_model();
    while (((exp_c1 - exp_c2) % 2 == 0) && latch < 20.0) begin
      latch += 0.25;
      set_offsets(0.0, latch);
      expect_model();
    end
    calibrate(next_phase());
    report("odd_passes_round_up", run_right() && (exp_c1 - exp_c2) % 2 != 0 && got_code == (exp_c1 + exp_c2 + 1) / 2
           && got_code != (exp_c1 + exp_c2) / 2,
           $sformatf("difference %0d, half-down %0d; %0s", exp_c1 - exp_c2, (exp_c1 + exp_c2) / 2, run_text()));

    // ---- an offset that drives the first pass to the top of the DAC
    set_corner(0);
    set_offsets(0.0, 40.0);
    expect_model();
    calibrate(next_phase());
    report("offset_pass_at_63", run_right() && exp_c1 == 63 && exp_c2 < 63,
           $sformatf("offset %0.2f ns; %0s", latch_mv / SLOPE_MV_NS, run_text()));

    // ---- and one that drives the first pass to the bottom
    set_corner(2);
    set_offsets(-60.0, 0.0);
    expect_model();
    calibrate(next_phase());
    report("offset_pass_at_0", run_right() && exp_c1 == 0 && exp_c2 > 0,
           $sformatf("offset %0.2f ns; %0s", line_mv / SLOPE_MV_NS, run_text()));

    // ---- polarity swap: swap high for the second pass only, the model's
    // output inverted then, and the decision inverted by the logic
    set_corner(1);
    set_offsets(0.0, 4.0);
    expect_model();
    c2_plain = model_pass(1'b1, 1'b0);
    calibrate(next_phase());
    ok = run_right() && exp_c1 > exp_c2 && c2_plain != exp_c2;
    for (k = 0; k < trials && k < 128; k++)
      if (trial_done[k] === 1'b1 && trial_swap[k] !== 1'b0) ok = 0;   // swap low again at cal_done
    report("polarity_swap", ok && got_n1 == 6 && got_n2 == 6 && swap === 1'b0,
           $sformatf("swap low for %0d trials, high for %0d, low at cal_done %0b; second pass with the decision not inverted would end at %0d; %0s",
                     got_n1, got_n2, swap === 1'b0, c2_plain, run_text()));

    // ---- a sweep of offsets at every corner, each against the model
    sweep_runs = 0;
    sweep_wrong = 0;
    for (int c = 0; c < 3; c++)
      for (line = -6.0; line <= 6.01; line += 1.5) begin
        set_corner(c);
        set_offsets(line, -0.7);
        expect_model();
        calibrate(next_phase());
        sweep_runs++;
        if (!run_right()) begin
          sweep_wrong++;
          $display("offset sweep: %0s", run_text());
        end
      end
    report("offset_sweep", sweep_wrong == 0, $sformatf("%0d of %0d calibrations off the model", sweep_wrong, sweep_runs));

    // ---- code_in through to code_out after cal_done, following each change
    set_corner(1);
    set_offsets(0.0, 0.0);
    expect_model();
    calibrate(next_phase());
    for (int v = 0; v < 16; v++) begin
      code_in = v;
      #1 check_code_out();
      #(0.37 * PERIOD_NS);
      check_code_out();
    end
    code_in = 4'd9;
    @(negedge clk) code_in = 4'd2;
    #0.01 check_code_out();
    report("code_in_passed_through", through_wrong == 0 && through_checks > 40 && cal_done === 1'b1,
           $sformatf("%0d checks after cal_done, %0d wrong", through_checks, through_wrong));

    // ---- reset in the middle of the first pass, held 1.5 periods with clk high
    set_corner(2);
    set_offsets(1.0, 0.0);
    expect_model();
    abort_ok = 1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(45.0) rst_n = 1'b1;
    start_record();
    repeat (20) @(posedge clk);
    #30;
    if (swap !== 1'b0 || lclk !== 1'b1) abort_ok = 0;   // the reset lands in the first pass
    k = lclk_outside;
    rst_n = 1'b0;
    #0.01 if (!reset_values()) abort_ok = 0;
    #(1.5 * PERIOD_NS);
    if (!reset_values() || lclk_outside != k) abort_ok = 0;
    recording = 1'b0;
    rst_n = 1'b1;
    start_record();
    finish_record();
    report("reset_mid_first_pass", abort_ok && run_right(),
           $sformatf("outputs reset at once and held %0b; then %0s", abort_ok, run_text()));

    // ---- a 30 ns reset pulse in the second pass, clk high, lclk running
    set_corner(0);
    set_offsets(-2.0, 0.0);
    expect_model();
    abort_ok = 1;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(130.0) rst_n = 1'b1;
    start_record();
    repeat (31) @(posedge clk);
    #20;
    if (swap !== 1'b1 || lclk !== 1'b1) abort_ok = 0;   // the reset lands in the second pass
    rst_n = 1'b0;
    #0.01 if (!reset_values()) abort_ok = 0;
    #30;
    if (!reset_values()) abort_ok = 0;
    recording = 1'b0;
    rst_n = 1'b1;
    start_record();
    finish_record();
    report("reset_mid_second_pass", abort_ok && run_right(),
           $sformatf("outputs reset at once and held %0b; then %0s", abort_ok, run_text()));

    // ---- judged over every run
    report("latch_clock_only_while_calibrating",
           lclk_outside == 0 && lclk_off_clk == 0 && lclk_runt == 0 && runs_lclk_wrong == 0,
           $sformatf("%0d runs: %0d to %0d latch edges a run, %0d runs with a gap or a wrong count, %0d edges outside the search, %0d off clk, %0d short pulses",
                     runs, all_lclk_min, all_lclk_max, runs_lclk_wrong, lclk_outside, lclk_off_clk, lclk_runt));
    report("code_out_forced_while_calibrating", forced_wrong == 0 && forced_checks > 1000,
           $sformatf("%0d checks in reset or before cal_done, %0d not 8", forced_checks, forced_wrong));
    report("reset_values", reset_value_wrong == 0,
           $sformatf("%0d runs with a reset value wrong in reset", reset_value_wrong));
    report("calibration_time", runs_unfinished == 0 && all_cycles_max <= DONE_CYCLES && all_cycles_min > DONE_CYCLES - 2,
           $sformatf("%0d runs, %0d unfinished, release to cal_done %0.2f to %0.2f cycles (at most %0d)",
                     runs, runs_unfinished, all_cycles_min, all_cycles_max, DONE_CYCLES));
    report("trial_settling", all_settle_min >= 1.5 * PERIOD_NS - 0.01 && changes_clk_high == 0,
           $sformatf("shortest trial to its deciding latch edge %0.1f ns (channel settles in %0.0f), %0d changes with clk high",
                     all_settle_min, SETTLE_NS, changes_clk_high));

    // the reset test has its own figure; that it watched the whole bench is a case
    report("reset_test_watched", reset_checks > 1000,
           $sformatf("%0d edges checked after reset was first asserted", reset_checks));
    $display("test reset_no_unknown %0s %0d edges checked, %0d with an unknown output",
             reset_x_outputs == 0 ? "PASS" : "MISS", reset_checks, reset_x_outputs);
    $display("failures = %0d", failures);
    $display("reset_x_outputs = %0d", reset_x_outputs);
    $finish;
  end

endmodule
