bias start-up from the zero-current state
* ----------------------------------------------------------------------
* startup.sp   bias and dac start-up after a supply ramp
* ----------------------------------------------------------------------

* supply ramp, every node starts at 0 V
vsup     vdd    0      pwl(0 0 1u {vdd})
vsense_b vdd    vdd_b  0
vsense_d vdd    vdd_d  0

* reference and dac at code 24
xbias    iref   vbias  vcm    vdd_b  0      ttd_bias
xdac     0 vdd vdd 0 0 0  iref  vtune  vdd_d  0      ttd_dac

* channel loads
cl_vtune vtune  0      6p
cl_vbias vbias  0      0.6p
cl_vcm   vcm    0      2p
vsense_t vdd    dt     0
xtail    dt     vtune  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_u vdd    du     0
xunit    du     vbias  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit1   vdd    vbias  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2   vdd    vbias  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3   vdd    vbias  0      0      sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 2n 8u 0 5n uic

* final currents over the last microsecond
meas tran ubias_end avg i(vsense_u) from=7u to=8u
meas tran tail_end avg i(vsense_t) from=7u to=8u

* last sample outside 5 % after the ramp end (1 us)
let ramp_end = 1u
let unit_bad = abs(i(vsense_u) - ubias_end) gt 0.05 * abs(ubias_end)
let tail_bad = abs(i(vsense_t) - tail_end) gt 0.05 * abs(tail_end)
let unit_last = vecmax(time * unit_bad)
let tail_last = vecmax(time * tail_bad)
let settle = vecmax(unit_last) - ramp_end
if tail_last gt unit_last
  let settle = tail_last - ramp_end
end
if settle lt 0
  let settle = 0
end
let bias_startup_us = settle * 1e6

* a reference that never runs or never settles gives no figure
let n = length(time) - 1
let ok = 1
if abs(ubias_end) lt 1u
  let ok = 0
end
if abs(tail_end) lt 1u
  let ok = 0
end
if unit_bad[n] gt 0
  let ok = 0
end
if tail_bad[n] gt 0
  let ok = 0
end
if unit_last ge 7u
  let ok = 0
end
if tail_last ge 7u
  let ok = 0
end
if ok gt 0
  echo "bias_startup_us = $&bias_startup_us"
end
.endc
.end
