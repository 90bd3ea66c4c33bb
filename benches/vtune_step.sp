* vtune settling after a one-bit step of the bias code
* ----------------------------------------------------------------------
* vtune_step.sp   tail current settling after a dac bit edge
* ----------------------------------------------------------------------
* base_code -1 runs codes 0 and 63, step_bit -1 runs every bit.
.param base_code = -1
.param step_bit  = -1
.csparam base_code = {base_code}
.csparam step_bit  = {step_bit}

* supply, reference and dac
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac

* bits through the logic boundary buffers; the control block sets each level
vl5   b5l   vss   pulse(0 0 1u 0.2n 0.2n 2u 10u)
vl4   b4l   vss   pulse(0 0 1u 0.2n 0.2n 2u 10u)
vl3   b3l   vss   pulse(0 0 1u 0.2n 0.2n 2u 10u)
vl2   b2l   vss   pulse(0 0 1u 0.2n 0.2n 2u 10u)
vl1   b1l   vss   pulse(0 0 1u 0.2n 0.2n 2u 10u)
vl0   b0l   vss   pulse(0 0 1u 0.2n 0.2n 2u 10u)
xbuf5 b5l   b5    nc5   vdd   vss   ttd_digif
xbuf4 b4l   b4    nc4   vdd   vss   ttd_digif
xbuf3 b3l   b3    nc3   vdd   vss   ttd_digif
xbuf2 b2l   b2    nc2   vdd   vss   ttd_digif
xbuf1 b1l   b1    nc1   vdd   vss   ttd_digif
xbuf0 b0l   b0    nc0   vdd   vss   ttd_digif

* vtune gates of the 15 sections
* Each section holds 25 conducting 2/1 units (pair tails, followers, load
* mirror), two stacks of eight and two of two 2/1 units, and a 1/1 unit.
* Only the 2/1 units are measured, because the stacks' inner nodes creep
* for microseconds after a step while vtune stands still.
vtail tail  vss   0.5
vrest rest  vss   0.5
xtl   tail  vtune vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=375 mult=375 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn   rest  vtune vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 m=15 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xte0  rest  vtune se1   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte1  se1   vtune se2   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte2  se2   vtune se3   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte3  se3   vtune se4   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte4  se4   vtune se5   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte5  se5   vtune se6   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte6  se6   vtune se7   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xte7  se7   vtune vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts0  rest  vtune st1   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
xts1  st1   vtune vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 m=30 mult=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vtune vtune vss  50f   $ wire estimate of the channel

* operating-point hints, as in the channel
.nodeset v(vtune)={0.62 + 0.0035*max(base_code, 0)} v(iref)={vdd - 1.17}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

.control
set num_threads=1
let supply = @vdd[dc]
let worst_ns = 0
let unsettled = 0
if base_code lt 0
  set bases = ( 0 63 )
else
  let base = base_code
  set bases = "$&base"
end

foreach base $bases
  let base_worst = -1
  let base_bit = -1
  foreach bit 0 1 2 3 4 5
    if (step_bit lt 0) or (step_bit eq $bit)

      * base levels, and the stepped bit flipped between 1 us and 3 us
      * alter takes no variable in a device name, so each bit has its own lines
      let low = supply * (floor($base / 1) - 2 * floor($base / 2))
      let high = low + ($bit eq 0) * (supply - 2 * low)
      alter @vl0[pulse] = [ $&low $&high 1u 0.2n 0.2n 2u 10u ]
      let low = supply * (floor($base / 2) - 2 * floor($base / 4))
      let high = low + ($bit eq 1) * (supply - 2 * low)
      alter @vl1[pulse] = [ $&low $&high 1u 0.2n 0.2n 2u 10u ]
      let low = supply * (floor($base / 4) - 2 * floor($base / 8))
      let high = low + ($bit eq 2) * (supply - 2 * low)
      alter @vl2[pulse] = [ $&low $&high 1u 0.2n 0.2n 2u 10u ]
      let low = supply * (floor($base / 8) - 2 * floor($base / 16))
      let high = low + ($bit eq 3) * (supply - 2 * low)
      alter @vl3[pulse] = [ $&low $&high 1u 0.2n 0.2n 2u 10u ]
      let low = supply * (floor($base / 16) - 2 * floor($base / 32))
      let high = low + ($bit eq 4) * (supply - 2 * low)
      alter @vl4[pulse] = [ $&low $&high 1u 0.2n 0.2n 2u 10u ]
      let low = supply * (floor($base / 32) - 2 * floor($base / 64))
      let high = low + ($bit eq 5) * (supply - 2 * low)
      alter @vl5[pulse] = [ $&low $&high 1u 0.2n 0.2n 2u 10u ]
      save vtail#branch vtune
      tran 0.5n 5u
      let itail = -vtail#branch

      * final currents and vtune at each code
      let istep = -1
      let ibase = -1
      let vstep = -1
      let vbase = -1
      meas tran istep avg itail from=2.7u to=3u
      meas tran ibase avg itail from=4.7u to=5u
      meas tran vstep avg v(vtune) from=2.7u to=3u
      meas tran vbase avg v(vtune) from=4.7u to=5u

      * vtune band worth 0.25 % of tail current, from the slope between the two codes
      * The tails' own current creeps for microseconds after a vtune edge, from
      * the kit's substrate network, so the band is taken on vtune.
      let slope = ln(istep / ibase) / (vstep - vbase)
      let band = 0.0025 / abs(slope)
      let late_on  = (time gt 1u) * (time lt 3u) * (abs(v(vtune) - vstep) gt band)
      let late_off = (time gt 3u) * (abs(v(vtune) - vbase) gt band)
      let on_ns  = (vecmax(time * late_on) - 1u) * 1e9
      let off_ns = (vecmax(time * late_off) - 3u) * 1e9
      let settle_ns = on_ns
      if off_ns gt on_ns
        let settle_ns = off_ns
      end

      * the tail current itself, creep included
      let late_on  = (time gt 1u) * (time lt 3u) * (abs(itail - istep) gt 0.0025 * abs(istep))
      let late_off = (time gt 3u) * (abs(itail - ibase) gt 0.0025 * abs(ibase))
      let tail_ns = (vecmax(time * late_on) - 1u) * 1e9
      let tail_off_ns = (vecmax(time * late_off) - 3u) * 1e9
      if tail_off_ns gt tail_ns
        let tail_ns = tail_off_ns
      end

      * a window that never settles gives no figure
      if (istep gt 0) and (ibase gt 0) and (vstep gt 0) and (vbase gt 0) and (slope gt 0) and (on_ns lt 1600) and (off_ns lt 1600)
        let step_ua = istep * 1e6
        let base_ua = ibase * 1e6
        echo "vtune_c$base[0]_b$bit[0]_base_ua = $&base_ua"
        echo "vtune_c$base[0]_b$bit[0]_step_ua = $&step_ua"
        echo "vtune_settle_c$base[0]_b$bit[0]_ns = $&settle_ns"
        echo "tail_settle_c$base[0]_b$bit[0]_ns = $&tail_ns"
        if settle_ns gt base_worst
          let base_worst = settle_ns
          let base_bit = $bit
        end
      else
        echo "vtune_step: code $base bit $bit did not settle in its window"
        let unsettled = unsettled + 1
      end
      destroy all
    end
  end
  if base_worst ge 0
    echo "vtune_settle_c$base[0]_ns = $&base_worst"
    echo "vtune_settle_c$base[0]_worst_bit = $&base_bit"
    if base_worst gt worst_ns
      let worst_ns = base_worst
    end
  end
end
echo "vtune_unsettled = $&unsettled"
if unsettled eq 0
  echo "vtune_settle_ns = $&worst_ns"
end
.endc
.end
