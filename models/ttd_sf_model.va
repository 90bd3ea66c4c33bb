// ----------------------------------------------------------------------
// ttd_sf_model.va   output source-follower pair, behavioural
// ----------------------------------------------------------------------
// Differential in, differential out:
//   H(s) = gain / (1 + s/wp)              gain and pole with the 2 pF load
// Output noise, differential, has the density noise_white + noise_flicker/f.
// The outputs sit at vcm +/- y/2 behind rout a side.
`include "constants.vams"
`include "disciplines.vams"

module ttd_sf_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical z;

    parameter real gain = 0.85 from (0:inf);             // gain at DC
    parameter real fp = 60e6 from (0:inf);               // pole frequency, Hz
    parameter real noise_white = 0.0 from [0:inf);       // white output noise, V^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf);     // flicker output noise, V^2 (density noise_flicker/f)
    parameter real vcm = 0.45;                           // output common mode, V
    parameter real rout = 1.0 from (0:inf);              // output resistance a side, Ohm

    real y;

    analog begin
        // z + (1/wp) dz/dt = x, y = gain z
        I(z) <+ V(z) - V(inp, inn) + ddt(V(z)) / (`M_TWO_PI * fp);
        y = gain * V(z);

        I(outp) <+ (V(outp) - (vcm + y / 2)) / rout;
        I(outn) <+ (V(outn) - (vcm - y / 2)) / rout;

        // a current i between the outputs gives 2 rout i across them
        I(outp, outn) <+ white_noise(noise_white / (4 * rout * rout), "white");
        I(outp, outn) <+ flicker_noise(noise_flicker / (4 * rout * rout), 1, "flicker");
    end
endmodule
