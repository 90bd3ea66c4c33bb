* unit section figures at the ends of a bias code list
* ----------------------------------------------------------------------
* section.sp   one section between a driving and a loading section
* ----------------------------------------------------------------------
.options sparse

* supply, reference and DAC
vdd   vdd   0     {vdd}
vss   vss   0     0
vdut  vddut 0     {vdd}
vdac  vddac 0     {vdd}
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vddac vss ttd_dac
cw_vtune vtune vss 6p
vb5   b5    vss   0
vb4   b4    vss   0
vb3   b3    vss   0
vb2   b2    vss   0
vb1   b1    vss   0
vb0   b0    vss   0

* operating-point hints, mid-range for every code
.nodeset v(vtune)=0.78 v(iref)={vdd - 1.3}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

* tone on vcm, 1 V differential for .ac, 200 mVpp at the DUT in transient
eip   ipc   vss   vcm   vss   1
ein   inc   vss   vcm   vss   1
vip   ip    ipc   dc 0  ac 0.5   sin(0 0.05 5meg 0 0 0)
vin   in    inc   dc 0  ac -0.5  sin(0 -0.05 5meg 0 0 0)

* driven from a section, loaded by a section
xa    ip    in    ap    an    vcm vtune vdd   vss ttd_ap
vpa   ap    dinp  0
vna   an    dinn  0
xdut  dinp  dinn  op    on    vcm vtune vddut vss ttd_ap
xb    op    on    bp    bn    vcm vtune vdd   vss ttd_ap

.control
set num_threads=1
set codes = ( 8 63 )

* current sources and cascodes, one device of each parallel group; the replica
* xml is reported on its own, because it only copies the tail Vds
set nfet     = msky130_fd_pr__nfet_01v8
set pfet     = msky130_fd_pr__pfet_01v8
set nsources = ( xt1a_0 xt1b_0 xt2a_0 xt2b_0 xe1a_0 xtfa_0 xtfb_0 xts1_0 xts2_0 xtl xnp xc1a xc1b xc2a xc2b )
set psources = ( xk1a_0 xk1b_0 xk2a_0 xk2b_0 xla_0 xlb_0 xqa_0 xqb_0 )

let supply = @vdd[dc]
set supply = "$&supply"
set low = 64
set high = -1
foreach code $codes
  if $code lt $low
    set low = $code
  end
  if $code gt $high
    set high = $code
  end
end

foreach code $low $high
  set tag = _c$code

* ---------------------------------------------------------------- bias code
  let level = (floor($code/32) - 2*floor($code/64))*$supply
  alter vb5 dc = $&level
  let level = (floor($code/16) - 2*floor($code/32))*$supply
  alter vb4 dc = $&level
  let level = (floor($code/8) - 2*floor($code/16))*$supply
  alter vb3 dc = $&level
  let level = (floor($code/4) - 2*floor($code/8))*$supply
  alter vb2 dc = $&level
  let level = (floor($code/2) - 2*floor($code/4))*$supply
  alter vb1 dc = $&level
  let level = (floor($code) - 2*floor($code/2))*$supply
  alter vb0 dc = $&level
  alter vip dc = 0
  alter vin dc = 0

* ---------------------------------------------------------------- operating point
  op
  let common_mode = 1e3*((v(op) + v(on))/2 - v(vcm))
  let offset = 1e3*(v(op) - v(on))
  let diode = -1e6*i(vdac)
  let current = -1e6*i(vdut)
  let reference = v(vcm)
  echo "section_vcm_v$tag = $&reference"
  echo "section_cm_offset_mv$tag = $&common_mode"
  echo "section_dc_out_mv$tag = $&offset"
  echo "section_vtune_diode_ua$tag = $&diode"
  echo "section_current_ua$tag = $&current"

* ---------------------------------------------------------------- gain and delay
  ac lin 3 1k 2k
  let dc_response = db((v(op) - v(on))/(v(dinp) - v(dinn)))
  let gain_dc = dc_response[0]
  echo "section_gain_dc_db$tag = $&gain_dc"
  ac lin 3 4.99meg 5.01meg
  let h = (v(op) - v(on))/(v(dinp) - v(dinn))
  let phase = cph(h)
  let gain_5mhz = db(h[1])
  let delay = -phase[1]/(2*pi*5e6)*1e9
  let group = -(phase[2] - phase[0])/(2*pi*0.02e6)*1e9
  let input_cap = 1e15*imag(i(vpa)[1]/v(dinp)[1])/(2*pi*5e6)
  set ac_delay = "$&delay"
  echo "section_gain_5mhz_db$tag = $&gain_5mhz"
  echo "section_delay_ns$tag = $&delay"
  echo "section_group_delay_ns$tag = $&group"
  echo "section_input_cap_ff$tag = $&input_cap"

* ---------------------------------------------------------------- noise
* The driving section's noise reaches the output through the DUT at unit
* gain, so it is measured at the DUT input and removed in power.
  noise v(op,on) vip dec 40 1meg 10meg 1
  set total_noise = "$&onoise_total"
  noise v(dinp,dinn) vip dec 40 1meg 10meg 1
  set driver_noise = "$&onoise_total"
  let section = 1e6*sqrt($total_noise^2 - $driver_noise^2)
  echo "section_noise_uvrms$tag = $&section"

* ---------------------------------------------------------------- headroom at the swing peaks
  set worst = 1
  set worst_device = none
  set replica = 1
  foreach peak 1 -1
    let level = 0.05*$peak
    alter vip dc = $&level
    let level = -0.05*$peak
    alter vin dc = $&level
    op
    foreach device $nsources
      let margin = abs(@m.xdut.{$device}.{$nfet}[vds]) - abs(@m.xdut.{$device}.{$nfet}[vdsat])
      if margin lt $worst
        set worst = "$&margin"
        set worst_device = $device
      end
    end
    let margin = abs(@m.xdut.xml.{$nfet}[vds]) - abs(@m.xdut.xml.{$nfet}[vdsat])
    if margin lt $replica
      set replica = "$&margin"
    end
    foreach device $psources
      let margin = abs(@m.xdut.{$device}.{$pfet}[vds]) - abs(@m.xdut.{$device}.{$pfet}[vdsat])
      if margin lt $worst
        set worst = "$&margin"
        set worst_device = $device
      end
    end
  end
  let worst = 1e3*$worst
  echo "section_headroom_mv$tag = $&worst"
  echo "# headroom$tag set by $worst_device"
  let replica = 1e3*$replica
  echo "section_replica_headroom_mv$tag = $&replica"
  alter vip dc = 0
  alter vin dc = 0

* ---------------------------------------------------------------- large-signal delay
* Crossings are taken in the third cycle, after the bias has settled.
  tran 0.1n 620n 0 0.1n
  let difference_in = v(dinp) - v(dinn)
  let difference_out = v(op) - v(on)
  meas tran rise_in when difference_in=0 rise=1 td=390n
  meas tran rise_out when difference_out=0 rise=1 td=390n
  meas tran fall_in when difference_in=0 fall=1 td=490n
  meas tran fall_out when difference_out=0 fall=1 td=490n
  meas tran swing pp difference_in from=400n to=600n
  let tran_delay = 1e9*((rise_out - rise_in) + (fall_out - fall_in))/2
  let shift = 100*(tran_delay/$ac_delay - 1)
  let swing = 1e3*swing
  echo "section_tran_swing_mvpp$tag = $&swing"
  echo "section_tran_delay_ns$tag = $&tran_delay"
  echo "section_delay_shift_pct$tag = $&shift"
end
.endc
.end
