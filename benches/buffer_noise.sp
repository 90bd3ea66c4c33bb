* unity line buffer noise and distortion
* ----------------------------------------------------------------------
* buffer_noise.sp   B1 noise over 1 to 10 MHz and HD3 at 5 MHz
* ----------------------------------------------------------------------
.options sparse reltol=1e-5 abstol=1e-14 vntol=1e-8

* supply, reference and a section-sized load
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  vss vss vss vss vss vss iref vtune vdd vss ttd_dac
ecm   cm    0     vcm 0 1
vsig  sp    cm    dc 0 ac 0.5 sin(0 0.025 5meg)
esn   sn    cm    sp cm -1
xbuf  sp    sn    op  on  vss vcm vbias vdd vss ttd_buf g=1
cop   op    vss   100f
con   on    vss   100f

.control
set num_threads=1
op

* gain at 5 MHz
ac lin 1 5meg 5meg
let gain5 = abs((v(op) - v(on))/(v(sp) - v(sn)))
set g5 = "$&gain5"

* output noise, differential, and its input-referred value
noise v(op,on) vsig dec 40 1e6 1e7
setplot previous
let power = integ(onoise_spectrum*onoise_spectrum)
let out_uv = sqrt(power[length(power) - 1])*1e6
set nout = "$&out_uv"
* Point 28 of 40 a decade from 1 MHz is 5.01 MHz.
let at5 = onoise_spectrum[28]*1e9/$g5
set n5 = "$&at5"

* HD3 at 100 mVpp differential, over exactly four periods
* Tight tolerances and a 0.1 ns step: the default ones read HD3 about 2 dB low.
tran 0.1n 3.2u 2.4u 0.1n
linearize v(op) v(on)
let vd = v(op) - v(on)
let w1 = 2*pi*5e6
let c1 = 2*mean(vd*cos(w1*time))
let s1 = 2*mean(vd*sin(w1*time))
let c3 = 2*mean(vd*cos(3*w1*time))
let s3 = 2*mean(vd*sin(3*w1*time))
let hd3 = 20*log10(sqrt(c3*c3 + s3*s3)/sqrt(c1*c1 + s1*s1))
let in_uv = $nout/$g5

if ($g5 gt 0.9) and ($nout gt 0)
  echo "buffer_gain = $g5"
  echo "buffer_noise_out_uvrms = $nout"
  echo "buffer_noise_in_uvrms = $&in_uv"
  echo "buffer_noise_5mhz_nv_rthz = $n5"
  echo "buffer_hd3_dbc = $&hd3"
end
.endc
.end
