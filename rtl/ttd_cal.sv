// ----------------------------------------------------------------------
// ttd_cal.sv   bias code search and delay code multiplexer
// ----------------------------------------------------------------------
module ttd_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic [3:0] code_in,
  output logic [3:0] code_out,
  output logic [5:0] bias_code,
  output logic       swap,
  output logic       lclk,
  output logic       cal_done
);

  localparam logic [3:0] WAIT_LAST  = 4'd11;  // 12 cycles of bias start-up
  localparam logic [3:0] CODE_CAL   = 4'd8;
  localparam logic [5:0] BIAS_START = 6'd32;

  // reset release synchroniser
  logic rst_meta, rst_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // start-up wait, rising edges
  logic [3:0] wait_count;
  logic       searching;

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      wait_count <= '0;
      searching  <= 1'b0;
    end else if (!searching) begin
      wait_count <= wait_count + 4'd1;
      searching  <= (wait_count == WAIT_LAST);
    end

  // search state, falling edges
  logic [2:0] bit_index;
  logic       sampled;
  logic       second_pass;
  logic [5:0] first_code;
  logic       clock_enable;

  // decision on the bit under trial
  logic       keep;
  logic [5:0] trial_mask;
  logic [5:0] decided;
  logic [5:0] code_mean;

  assign keep       = second_pass ? ~dec : dec;
  assign trial_mask = 6'b000001 << bit_index;
  assign decided    = keep ? bias_code : (bias_code & ~trial_mask);

  // (first + decided + 1) / 2, a half rounds up
  assign code_mean  = {1'b0, first_code[5:1]} + {1'b0, decided[5:1]}
                    + {5'd0, first_code[0] | decided[0]};

  // The falling edge that registers a decision also applies the next trial,
  // so a trial settles for 1.5 periods before the rising edge that samples
  // it. The rising edge in between clocks the latch too; its result is unused.
  // The enable only changes while clk is low, so the gated clock has no glitch.
  always_ff @(negedge clk or negedge rst_sync)
    if (!rst_sync) begin
      bit_index    <= 3'd5;
      sampled      <= 1'b0;
      second_pass  <= 1'b0;
      first_code   <= '0;
      bias_code    <= BIAS_START;
      swap         <= 1'b0;
      cal_done     <= 1'b0;
      clock_enable <= 1'b0;
    end else if (searching && !cal_done) begin
      clock_enable <= 1'b1;
      sampled      <= ~sampled;
      if (sampled) begin
        if (bit_index != 3'd0) begin
          bias_code <= decided | (trial_mask >> 1);
          bit_index <= bit_index - 3'd1;
        end else if (!second_pass) begin
          first_code  <= decided;
          second_pass <= 1'b1;
          swap        <= 1'b1;
          bias_code   <= BIAS_START;
          bit_index   <= 3'd5;
        end else begin
          bias_code    <= code_mean;
          swap         <= 1'b0;
          cal_done     <= 1'b1;
          clock_enable <= 1'b0;
        end
      end
    end

  assign lclk     = clk & clock_enable;
  assign code_out = cal_done ? code_in : CODE_CAL;

endmodule
