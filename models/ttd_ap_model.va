// ----------------------------------------------------------------------
// ttd_ap_model.va   unit all-pass section, behavioural
// ----------------------------------------------------------------------
// Differential in, differential out:
//   c = x^3 / (1 + s/wc)                  the cubic, through a pole far above the band
//   u = x + a3 c + b3 (dc/dt) / (3 w3)    third-order term on the input: at f3 the
//                                         third harmonic of u is X3 + (a3 + j b3) X^3/4
//   H(s) = a0 (1 - s/wz) / (1 + s/wp)     first-order all-pass, zero in the right half plane
// so the gain at 5 MHz follows from a0, fp and fz. The pole acts on an inner
// state z = u / (1 + s/wp), and the output is y = a0 (z - dz/dt / wz).
// Output noise, differential, has the density noise_white + noise_flicker/f.
// The outputs sit at vcm +/- y/2 behind rout a side.
`include "constants.vams"
`include "disciplines.vams"

module ttd_ap_model(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical z, c;

    parameter real a0 = 1.0 from (0:inf);                // gain at DC
    parameter real fp = 16e6 from (0:inf);               // pole frequency, Hz
    parameter real fz = 40e6 from (0:inf);               // zero frequency, Hz
    parameter real a3 = 0.0;                             // third-order term in phase, 1/V^2
    parameter real b3 = 0.0;                             // third-order term in quadrature at f3, 1/V^2
    parameter real f3 = 5e6 from (0:inf);                // frequency of the fit of a3 and b3, Hz
    parameter real fc = 1e9 from (0:inf);                // pole of the cubic, Hz
    parameter real noise_white = 0.0 from [0:inf);       // white output noise, V^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf);     // flicker output noise, V^2 (density noise_flicker/f)
    parameter real vcm = 1.25;                           // output common mode, V
    parameter real rout = 1.0 from (0:inf);              // output resistance a side, Ohm

    real x, u, y;

    analog begin
        x = V(inp, inn);
        // c + (1/wc) dc/dt = x^3, then the cubic in phase and in quadrature
        I(c) <+ V(c) - x * x * x + ddt(V(c)) / (`M_TWO_PI * fc);
        u = x + a3 * V(c) + b3 * ddt(V(c)) / (3 * `M_TWO_PI * f3);

        // z + (1/wp) dz/dt = u
        I(z) <+ V(z) - u + ddt(V(z)) / (`M_TWO_PI * fp);
        // y = a0 (1 - s/wz) z
        y = a0 * (V(z) - ddt(V(z)) / (`M_TWO_PI * fz));

        I(outp) <+ (V(outp) - (vcm + y / 2)) / rout;
        I(outn) <+ (V(outn) - (vcm - y / 2)) / rout;

        // a current i between the outputs gives 2 rout i across them
        I(outp, outn) <+ white_noise(noise_white / (4 * rout * rout), "white");
        I(outp, outn) <+ flicker_noise(noise_flicker / (4 * rout * rout), 1, "flicker");
    end
endmodule
