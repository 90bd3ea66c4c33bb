// ----------------------------------------------------------------------
// ttd_buf_model.va   line buffer (B0, B1 to B3), behavioural
// ----------------------------------------------------------------------
// Differential in, differential out:
//   u = x + a3 x^3                        third-order term on the input
//   H(s) = gain / (1 + s/wp)              closed-loop gain and pole
// Output noise, differential, has the density noise_white + noise_flicker/f.
// The outputs sit at vcm +/- y/2 behind rout a side.
`include "constants.vams"
`include "disciplines.vams"

module ttd_buf_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical z;

    parameter real gain = 1.0 from (0:inf);              // gain at DC
    parameter real fp = 300e6 from (0:inf);              // pole frequency, Hz
    parameter real a3 = 0.0;                             // third-order term, 1/V^2
    parameter real noise_white = 0.0 from [0:inf);       // white output noise, V^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf);     // flicker output noise, V^2 (density noise_flicker/f)
    parameter real vcm = 1.25;                           // output common mode, V
    parameter real rout = 1.0 from (0:inf);              // output resistance a side, Ohm

    real x, u, y;

    analog begin
        x = V(inp, inn);
        u = x + a3 * x * x * x;

        // z + (1/wp) dz/dt = u, y = gain z
        I(z) <+ V(z) - u + ddt(V(z)) / (`M_TWO_PI * fp);
        y = gain * V(z);

        I(outp) <+ (V(outp) - (vcm + y / 2)) / rout;
        I(outn) <+ (V(outn) - (vcm - y / 2)) / rout;

        // a current i between the outputs gives 2 rout i across them
        I(outp, outn) <+ white_noise(noise_white / (4 * rout * rout), "white");
        I(outp, outn) <+ flicker_noise(noise_flicker / (4 * rout * rout), 1, "flicker");
    end
endmodule
