* vtune settling after a 32-code step of the bias code
* ----------------------------------------------------------------------
* vtune_step.sp   tail current settling after a dac bit edge
* ----------------------------------------------------------------------
.param step_code = 4

* supply, reference and dac
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
vb4   b4    vss   {vdd*(floor(step_code/16) - 2*floor(step_code/32))}
vb3   b3    vss   {vdd*(floor(step_code/8) - 2*floor(step_code/16))}
vb2   b2    vss   {vdd*(floor(step_code/4) - 2*floor(step_code/8))}
vb1   b1    vss   {vdd*(floor(step_code/2) - 2*floor(step_code/4))}
vb0   b0    vss   {vdd*(floor(step_code/1) - 2*floor(step_code/2))}

* bit 5 through the logic boundary buffer, up at 1 us and down at 3 us
vlog  b5l   vss   pulse(0 {vdd} 1u 0.2n 0.2n 2u 10u)
xbuf  b5l   b5    b5b   vdd   vss   ttd_digif

* tail gates of the 15 sections
* Each section hangs six 8/1 tails and five 1/1 common-mode and cascode-bias units on vtune.
vtail tail  vss   0.5
xtl   tail  vtune vss   vss   sky130_fd_pr__nfet_01v8 w=8 l=1 m=90 mult=90 ad=2.32 as=2.32 pd=16.6 ps=16.6
xts   tail  vtune vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 m=75 mult=75 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
tran 0.5n 5u
let itail = -i(vtail)

* final currents at each code
meas tran ihigh avg itail from=2.7u to=3u
meas tran ilow  avg itail from=4.7u to=5u

* last time outside 0.25 % of the final current after each edge
let band_up   = 0.0025*ihigh
let band_down = 0.0025*ilow
let late_up   = (time gt 1u) * (time lt 3u) * (abs(itail - ihigh) gt band_up)
let late_down = (time gt 3u) * (abs(itail - ilow) gt band_down)
let last_up   = vecmax(time*late_up)
let last_down = vecmax(time*late_down)
let up_ns     = (last_up - 1u)*1e9
let down_ns   = (last_down - 3u)*1e9
let high_ua   = ihigh*1e6
let low_ua    = ilow*1e6

* a window that never settles gives no figure
if (last_up lt 2.6u) and (last_down lt 4.6u) and (ilow gt 1u) and (ihigh gt ilow)
  echo "tail_low_ua = $&low_ua"
  echo "tail_high_ua = $&high_ua"
  echo "vtune_settle_up_ns = $&up_ns"
  echo "vtune_settle_down_ns = $&down_ns"
  if up_ns gt down_ns
    echo "vtune_settle_ns = $&up_ns"
  else
    echo "vtune_settle_ns = $&down_ns"
  end
end
.endc
.end
