* first-order all-pass reference for the reader tests
* ----------------------------------------------------------------------
* allpass_ac.sp   ideal all-pass, pole at 25 MHz
* ----------------------------------------------------------------------
.param f0=25e6 c0=1p r0={1/(2*3.14159265358979*f0*c0)}
vin in 0 dc 0 ac 1
* H = (1 - s r0 c0) / (1 + s r0 c0) as 2 v(lp) - v(in)
r1 in lp {r0}
c1 lp 0 {c0}
e1 out 0 value={2*v(lp) - v(in)}
.control
set num_threads=1
set filetype=ascii
ac dec 100 1e5 1e8
write $inputdir/../../build/tests/allpass_ac.raw v(out) v(in)
.endc
.end
