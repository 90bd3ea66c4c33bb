// ----------------------------------------------------------------------
// ttd_cal_cosim.sv   ttd_cal behind one input and one output vector
// ----------------------------------------------------------------------
`timescale 1ns/1ps

// Vector bits. In an ivlng d_cosim instance the nodes of a vector are listed
// most significant bit first, as in [rst_n clk dec ci3 ci2 ci1 ci0].
//
// | in_vec | signal  |
// |--------|---------|
// | 6      | rst_n   |
// | 5      | clk     |
// | 4      | dec     |
// | 3:0    | code_in |
//
// | out_vec | signal    |
// |---------|-----------|
// | 12      | cal_done  |
// | 11      | lclk      |
// | 10      | swap      |
// | 9:4     | bias_code |
// | 3:0     | code_out  |

module ttd_cal_cosim (
  input  wire [6:0]  in_vec,
  output wire [12:0] out_vec
);

  wire [3:0] code_out;
  wire [5:0] bias_code;
  wire       swap, lclk, cal_done;

  ttd_cal cal (
    .clk       (in_vec[5]),
    .rst_n     (in_vec[6]),
    .dec       (in_vec[4]),
    .code_in   (in_vec[3:0]),
    .code_out  (code_out),
    .bias_code (bias_code),
    .swap      (swap),
    .lclk      (lclk),
    .cal_done  (cal_done)
  );

  assign out_vec = {cal_done, lclk, swap, bias_code, code_out};

endmodule
