* unity line buffer noise, distortion, gain and headroom
* ----------------------------------------------------------------------
* buffer_noise.sp   B1 noise, HD3, gain and headroom at 5 MHz
* ----------------------------------------------------------------------
.options sparse reltol=1e-5 abstol=1e-14 vntol=1e-8

* supply, reference and bias
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  vss vss vss vss vss vss iref vtune vdd vss ttd_dac
.nodeset v(vtune)=0.67 v(iref)={vdd - 1.3}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

* source, 1 kOhm a side
* The source resistors are noiseless, so the noise figures are the buffer's own.
ecm   cm    0     vcm 0 1
vsig  sp    cm    dc 0 ac 0.5 sin(0 0.05 5meg)
esn   sn    cm    sp cm -1
rsp   sp    ip    1k noisy=0
rsn   sn    in    1k noisy=0

* buffer on its own supply branch
vib   vdd   vddb  0
xbuf  ip    in    op  on  vss vcm vbias vddb vss ttd_buf g=1

* next stage: switches, dummy and wiring, then section gates
cop   op    vss   100f
con   on    vss   100f
cgp   op    vss   60f
cgn   on    vss   60f

.control
set num_threads=1

* sentinels, each replaced only by a value that its analysis produced
set current = 0
set offset = 1e3
set headroom = -1
set g5 = 0
set gd = 0
set nout = 0
set n5 = 0
set hd3 = 1
set hd3line = 1

* supply current and output common mode at rest
op
let current_ua = i(vib)*1e6
let offset_mv = ((v(op) + v(on))/2 - v(vcm))*1e3
set current = "$&current_ua"
set offset = "$&offset_mv"

* headroom at both peaks of 200 mVpp differential
* Each op opens a new plot, so the running minimum is kept in a variable.
set worst = 1
set worstname = none
foreach peak 0.05 -0.05
  alter vsig dc = $peak
  op
  foreach dev xti1 xti2 xtf1 xtf2 xtc xbl xtb xc1 xc2 xi1 xi2 xf1 xf2 xcr1 xcr2
    let margin = abs(@m.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbuf.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
    if margin lt $worst
      set worst = "$&margin"
      set worstname = $dev
    end
  end
  foreach dev xl1 xl2 xlc1 xlc2 xy xyc
    let margin = abs(@m.xbuf.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbuf.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
    if margin lt $worst
      set worst = "$&margin"
      set worstname = $dev
    end
  end
end
let worst_mv = $worst*1e3
set headroom = "$&worst_mv"
alter vsig dc = 0
op

* gain and group delay at 5 MHz
ac lin 3 4.99meg 5.01meg
let h = (v(op) - v(on))/(v(sp) - v(sn))
let phase = unwrap(cph(h))
let gain5 = abs(h[1])
let delay_ns = -(phase[2] - phase[0])/(2*pi*0.02e6)*1e9
set g5 = "$&gain5"
set gd = "$&delay_ns"

* output noise, differential, and its input-referred value
noise v(op,on) vsig dec 40 1e6 1e7
setplot previous
let power = integ(onoise_spectrum*onoise_spectrum)
let out_uv = sqrt(power[length(power) - 1])*1e6
set nout = "$&out_uv"
* Point 28 of 40 a decade from 1 MHz is 5.01 MHz.
let at5 = onoise_spectrum[28]*1e9/$g5
set n5 = "$&at5"

* HD3 over exactly four periods, at 200 mVpp and then at the 100 mVpp line swing
* Tight tolerances and a 0.1 ns step: the default ones read HD3 about 2 dB low.
* Every plot goes before each run, so a run that fails leaves no waveform to be read again.
foreach level 0.05 0.025
  destroy all
  alter @vsig[sin] = [ 0 $level 5meg ]
  tran 0.1n 3.2u 2.4u 0.1n
  let span = time[length(time) - 1] - time[0]
  if span gt 0.7999u
    linearize v(op) v(on)
    let vd = v(op) - v(on)
    let w1 = 2*pi*5e6
    let c1 = 2*mean(vd*cos(w1*time))
    let s1 = 2*mean(vd*sin(w1*time))
    let c3 = 2*mean(vd*cos(3*w1*time))
    let s3 = 2*mean(vd*sin(3*w1*time))
    let fundamental = sqrt(c1*c1 + s1*s1)
    let ratio = sqrt(c3*c3 + s3*s3)/fundamental
    let expected = 2*$level*$g5
    if (fundamental gt 0.9*expected) and (fundamental lt 1.1*expected) and (ratio gt 0)
      let hd3_dbc = 20*log10(ratio)
      if $level gt 0.03
        set hd3 = "$&hd3_dbc"
      else
        set hd3line = "$&hd3_dbc"
      end
    end
  end
end

let in_uv = $nout/$g5
if ($current gt 0) and ($offset lt 1e3) and ($headroom gt -1) and ($g5 gt 0.9) and ($g5 lt 1.1) and ($gd gt 0) and ($nout gt 0) and ($hd3 lt 0) and ($hd3line lt 0)
  echo "buffer_current_ua = $current"
  echo "buffer_cm_offset_mv = $offset"
  echo "buffer_headroom_mv = $headroom"
  echo "# least headroom at $worstname"
  echo "buffer_gain = $g5"
  echo "buffer_delay_ns = $gd"
  echo "buffer_noise_out_uvrms = $nout"
  echo "buffer_noise_in_uvrms = $&in_uv"
  echo "buffer_noise_5mhz_nv_rthz = $n5"
  echo "buffer_hd3_dbc = $hd3"
  echo "buffer_hd3_line_dbc = $hd3line"
else
  echo "Error: buffer_noise: a figure is missing (current $current, offset $offset, headroom $headroom, gain $g5, delay $gd, noise $nout, hd3 $hd3, $hd3line)"
  quit 1
end
.endc
.end
