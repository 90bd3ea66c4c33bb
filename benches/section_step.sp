* section output common mode after a falling bias code
* ----------------------------------------------------------------------
* section_step.sp   common-mode settling of a section after a code step
* ----------------------------------------------------------------------
* Three sections in a row on the shared bias. The code falls from 16 to 8
* at 200 ns, as in the calibration search's third trial: the tails follow
* vtune at once, the loads follow vpl, and the trims must take off the
* loads' excess current. A trial is sampled 300 ns after it is applied, so
* the middle section's output common mode must have settled by 500 ns.

* supply, reference and DAC, code 16 falling to 8
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
cw_vtune vtune vss 6p
vb5   b5    vss   0
vb4   b4    vss   pwl(0 {vdd} 200n {vdd} 200.2n 0)
vb3   b3    vss   pwl(0 0 200n 0 200.2n {vdd})
vb2   b2    vss   0
vb1   b1    vss   0
vb0   b0    vss   0

* operating-point hints, mid-range for every code
.nodeset v(vtune)=0.78 v(iref)={vdd - 1.3}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

* driven from a section at vcm, loaded by a section
eip   ip    vss   vcm   vss   1
ein   in    vss   vcm   vss   1
xa    ip    in    ap    an    vcm vtune vdd   vss ttd_ap
xdut  ap    an    op    on    vcm vtune vdd   vss ttd_ap
xb    op    on    bp    bn    vcm vtune vdd   vss ttd_ap

.control
set num_threads=1
option klu
tran 2n 1.2u 0 2n
let cm = (v(op) + v(on))/2 - v(vcm)
let final = cm[length(cm) - 1]
let error = abs(cm - final)
meas tran before find cm at=195n
meas tran peak max cm from=200n to=1.2u
meas tran at_sample find cm at=500n
* the last time the error crosses 10 mV, counted from the step
meas tran last_cross when error=0.01 cross=LAST
let settle = 1e9*(last_cross - 200e-9)
let before = 1e3*before
let peak = 1e3*peak
let sample_error = 1e3*(at_sample - final)
let final = 1e3*final
echo "section_step_before_mv = $&before"
echo "section_step_final_mv = $&final"
echo "section_step_peak_mv = $&peak"
echo "section_step_sample_error_mv = $&sample_error"
echo "section_step_settle_ns = $&settle"
.endc
.end
