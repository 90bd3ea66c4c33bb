// ----------------------------------------------------------------------
// ttd_cal_tb.sv   sequence and reset checks of ttd_cal
// ----------------------------------------------------------------------
`timescale 1ns/1ps
module ttd_cal_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'b0;
  logic [3:0] code_in = 4'd5;
  logic [3:0] code_out;
  logic [5:0] bias_code;
  logic       swap, lclk, cal_done;

  int failures = 0;
  int reset_x_outputs = 0;

  ttd_cal dut (.*);

  always #100 clk = ~clk;

  // channel and latch model
  real target = 30.4;
  real offset = 0.0;
  int  lclk_edges = 0;

  always @(posedge lclk) begin
    real sample;
    lclk_edges++;
    sample = swap ? -(target - bias_code) + offset : (target - bias_code) + offset;
    #20 dec = (sample > 0.0);
  end

  // no unknown output once reset has been asserted, checked on every edge
  // (reduction xor, as $isunknown of a concatenation misreads in this Icarus)
  bit reset_seen = 1'b0;
  always @(negedge rst_n) #1 reset_seen = 1'b1;

  always @(clk or rst_n or code_out or bias_code or swap or lclk or cal_done)
    if (reset_seen && ((^{code_out, bias_code, swap, lclk, cal_done}) === 1'bx)) begin
      reset_x_outputs++;
      $display("X output at %0t: code_out %b bias_code %b swap %b lclk %b cal_done %b",
               $time, code_out, bias_code, swap, lclk, cal_done);
    end

  // trial timing: a code changes only on a falling edge, and the latch edge
  // that decides it came at least 1.5 periods after the previous change
  realtime code_changed = 0;
  realtime sample_time[2] = '{0, 0};
  realtime sample_settle[2] = '{1e9, 1e9};
  int short_settles = 0;
  int decisions = 0;

  always @(posedge lclk) begin
    sample_time[1]   = sample_time[0];
    sample_settle[1] = sample_settle[0];
    sample_time[0]   = $realtime;
    sample_settle[0] = $realtime - code_changed;
  end

  // the deciding edge is the last latch edge at least 50 ns before the change
  always @(bias_code or swap or cal_done)
    if (rst_n && $realtime > 0) begin
      realtime settle;
      if (clk !== 1'b0) begin
        failures++;
        $display("code changed with clk high at %0t", $time);
      end
      settle = ($realtime - sample_time[0] >= 50) ? sample_settle[0] : sample_settle[1];
      if (lclk_edges > 0 && $realtime - sample_time[0] < 250) begin
        decisions++;
        if (settle < 299.0) begin
          short_settles++;
          $display("trial sampled %0.1f ns after it was applied, at %0t", settle, $time);
        end
      end
      code_changed = $realtime;
    end

  // lclk may only rise with clk
  always @(posedge lclk)
    if (clk !== 1'b1) begin
      failures++;
      $display("lclk rose without clk at %0t", $time);
    end

  function automatic logic [5:0] search(real t, real os, bit second);
    logic [5:0] code = '0;
    for (int b = 5; b >= 0; b--) begin
      logic [5:0] trial = code | (6'd1 << b);
      real v = second ? -(t - trial) + os : (t - trial) + os;
      bit d = (v > 0.0);
      if (second ? !d : d) code = trial;
    end
    return code;
  endfunction

  task automatic check(string what, logic ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // one calibration from an asynchronous reset release
  task automatic run_case(real t, real os, real release_phase);
    logic [5:0] first, second, expected;
    int edges = 0;
    int done_edge = -1;
    int swap_rise = -1;
    int swap_fall = -1;
    target = t;
    offset = os;
    first    = search(t, os, 1'b0);
    second   = search(t, os, 1'b1);
    expected = (7'(first) + 7'(second) + 7'd1) >> 1;

    rst_n = 1'b0;
    #(400 + release_phase);
    check("outputs in reset", bias_code == 6'd32 && code_out == 4'd8 && !swap && !lclk && !cal_done);
    lclk_edges = 0;
    rst_n = 1'b1;

    while (edges < 45) begin
      logic swap_before;
      swap_before = swap;
      @(posedge clk);
      edges++;
      #1;
      if (cal_done && done_edge < 0) done_edge = edges;
      if (swap && !swap_before) swap_rise = edges;
      if (!swap && swap_before) swap_fall = edges;
      if (edges <= 13)
        check("wait codes", bias_code == 6'd32 && code_out == 4'd8);
      if (!cal_done)
        check("code_out forced", code_out == 4'd8);
    end

    check("done after 38 cycles", done_edge == 38);
    check("second pass swapped", swap_rise == 26 && swap_fall == 38);
    check("latch clock edges", lclk_edges == 23);
    check("mean code", bias_code == expected);
    code_in = 4'd11;
    #1 check("code passed through", code_out == 4'd11);
    code_in = 4'd5;
    $display("target %5.1f offset %5.1f: c1 %2d c2 %2d expected %2d got %2d, done at edge %0d",
             t, os, first, second, expected, bias_code, done_edge);
  endtask

  initial begin
    #5 rst_n = 1'b0;
    #1;
    check("outputs right after reset", bias_code == 6'd32 && code_out == 4'd8 && !swap && !lclk && !cal_done);
    run_case(30.4,  0.0,  37.0);
    run_case(30.4,  3.0,  150.0);
    run_case(30.4, -3.0,  99.9);
    run_case(17.7,  1.6,  0.3);
    run_case(44.2, -2.2,  199.0);
    run_case( 0.3,  0.0,  60.0);
    run_case(63.6,  0.0,  10.0);
    run_case(31.5,  0.5,  120.0);

    // passes one code apart, so the mean is a half and must round up
    check("odd pass difference", search(30.4, 0.6, 1'b0) - search(30.4, 0.6, 1'b1) == 6'd1);
    run_case(30.4,  0.6,  45.0);

    // reset in the middle of a search
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    repeat (20) @(posedge clk);
    rst_n = 1'b0;
    #1;
    check("async reset clears", !cal_done && !swap && bias_code == 6'd32 && code_out == 4'd8);
    #150 check("lclk stopped in reset", !lclk);
    run_case(25.0, 1.0, 77.0);

    check("trial settling", short_settles == 0 && decisions > 0);
    $display("decisions = %0d", decisions);
    $display("short_settles = %0d", short_settles);
    $display("failures = %0d", failures);
    $display("reset_x_outputs = %0d", reset_x_outputs);
    $finish;
  end

endmodule
