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

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    DONE
  } state_t;

  // reset release synchroniser
  logic rst_meta, rst_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
    else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

  // search state
  state_t     state;
  logic [3:0] wait_count;
  logic [2:0] bit_index;
  logic       sampled;
  logic       second_pass;
  logic [5:0] first_code;

  // falling-edge registers
  logic dec_fall;
  logic clock_enable;

  // decision on the bit under trial
  logic       keep;
  logic [5:0] trial_mask;
  logic [5:0] decided;
  logic [5:0] code_mean;

  assign keep       = second_pass ? ~dec_fall : dec_fall;
  assign trial_mask = 6'b000001 << bit_index;
  assign decided    = keep ? bias_code : (bias_code & ~trial_mask);

  // (first + decided + 1) / 2, a half rounds up
  assign code_mean  = {1'b0, first_code[5:1]} + {1'b0, decided[5:1]}
                    + {5'd0, first_code[0] | decided[0]};

  always_ff @(posedge clk or negedge rst_sync)
    if (!rst_sync) begin
      state       <= WAIT;
      wait_count  <= '0;
      bit_index   <= 3'd5;
      sampled     <= 1'b0;
      second_pass <= 1'b0;
      first_code  <= '0;
      bias_code   <= BIAS_START;
      swap        <= 1'b0;
      cal_done    <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == WAIT_LAST) begin
            state     <= SEARCH;
            bias_code <= BIAS_START;
            bit_index <= 3'd5;
            sampled   <= 1'b0;
          end
        end

        // One cycle settles the trial code, the latch samples on the next edge,
        // and the falling edge after it brings the decision in.
        SEARCH: begin
          sampled <= ~sampled;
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
              bias_code <= code_mean;
              swap      <= 1'b0;
              cal_done  <= 1'b1;
              state     <= DONE;
            end
          end
        end

        default: ;
      endcase
    end

  // Sample the latch and update the clock enable on the falling edge. The enable
  // then only changes while clk is low, so the gated clock has no glitch. It
  // drops before the edge that ends the search, so the latch stops with it.
  always_ff @(negedge clk or negedge rst_sync)
    if (!rst_sync) begin
      dec_fall     <= 1'b0;
      clock_enable <= 1'b0;
    end else begin
      dec_fall     <= dec;
      clock_enable <= (state == SEARCH) && !(second_pass && bit_index == 3'd0 && sampled);
    end

  assign lclk     = clk & clock_enable;
  assign code_out = cal_done ? code_in : CODE_CAL;

endmodule
