* 8-unit stage: delay path against reference path
* ----------------------------------------------------------------------
* stage8.sp   gain match of the 8-unit stage at 100 ns
* ----------------------------------------------------------------------
* The stage sits as in the channel: driven by B0 from the 1 kOhm source,
* loaded by B1, the latch and the wire to them. A binary search finds the
* bias code that puts the delay path 100 ns behind the reference path.
.include $ROOT/cells/ttd_buf.spice
.include $ROOT/cells/ttd_latch.spice
.include $ROOT/cells/ttd_bias.spice
.include $ROOT/cells/ttd_dac.spice

* supply, reference and DAC
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  bb5 bb4 bb3 bb2 bb1 bb0 iref vtune vdd vss ttd_dac
vbb5  bb5   vss   0
vbb4  bb4   vss   0
vbb3  bb3   vss   0
vbb2  bb2   vss   0
vbb1  bb1   vss   0
vbb0  bb0   vss   0

* operating-point hints, mid-range for every code
.nodeset v(vtune)=0.78 v(iref)={vdd - 1.3}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

* source, B0 and the stage
vsp   sp    0     dc 1.2 ac 0.5
vsn   sn    0     dc 1.2 ac -0.5
rsp   sp    inp   1k
rsn   sn    inn   1k
xb0   inp   inn   l0p  l0n  vss vcm vbias vdd vss ttd_buf g=0.5
vsel  sel   vss   0
xdut  l0p   l0n   l1p  l1n  sel vcm vtune vdd vss ttd_stage8

* loads of the stage output
xb1   l1p   l1n   l2p  l2n  vss vcm vbias vdd vss ttd_buf g=1
xlt   l1p   l1n   vss  q    qb  vdd vss ttd_latch
cw_l1p l1p  vss   20f
cw_l1n l1n  vss   20f

.control
set num_threads=1
op
let vsupply = v(vdd)
set vs = "$&vsupply"

* Each pass applies one code and reads both paths: phase unwrapped from
* 100 kHz, gain at 5 MHz. The search keeps a bit while the delay path is
* still 100 ns or more behind; the last two passes try the code found and
* the next one, and the closer to 100 ns is reported.
set code = 0
set step = 32
set pass = 0
set best = 0
set best_error = 1e9
set best_match = 0
while $pass lt 8
  if $pass lt 6
    let trial = $code + $step
  else
    let trial = $code + $pass - 6
  end
  set trialv = "$&trial"
  if $trialv gt 63
    set trialv = 63
  end
  let level5 = $vs*(floor($trialv/32) - 2*floor($trialv/64))
  let level4 = $vs*(floor($trialv/16) - 2*floor($trialv/32))
  let level3 = $vs*(floor($trialv/8) - 2*floor($trialv/16))
  let level2 = $vs*(floor($trialv/4) - 2*floor($trialv/8))
  let level1 = $vs*(floor($trialv/2) - 2*floor($trialv/4))
  let level0 = $vs*(floor($trialv/1) - 2*floor($trialv/2))
  alter vbb5 dc = $&level5
  alter vbb4 dc = $&level4
  alter vbb3 dc = $&level3
  alter vbb2 dc = $&level2
  alter vbb1 dc = $&level1
  alter vbb0 dc = $&level0

  alter vsel dc = $vs
  op
  ac dec 20 1e5 5e6
  let h = (v(l1p) - v(l1n))/(v(sp) - v(sn))
  let phase = cph(h)
  let last = length(phase) - 1
  let value = phase[last]
  set delayed_phase = "$&value"
  let value = db(h[last])
  set delayed_gain = "$&value"

  alter vsel dc = 0
  op
  ac dec 20 1e5 5e6
  let h = (v(l1p) - v(l1n))/(v(sp) - v(sn))
  let phase = cph(h)
  let last = length(phase) - 1
  let stage_delay = (phase[last] - ($delayed_phase))/(2*pi*5e6)*1e9
  let match = abs(($delayed_gain) - db(h[last]))
  let error = abs(stage_delay - 100)
  echo "pass $pass code $trialv delay $&stage_delay match $&match"

  if $pass lt 6
    if stage_delay ge 100
      set code = $trialv
    end
    let half = $step/2
    set step = "$&half"
  else
    if error lt $best_error
      set best = $trialv
      set best_error = "$&error"
      set best_match = "$&match"
      let best_delay = stage_delay
      set best_delay = "$&best_delay"
    end
  end
  let next = $pass + 1
  set pass = "$&next"
end
echo "stage8_bias_code = $best"
echo "stage8_delay_ns = $best_delay"
echo "gain_match_db = $best_match"
.endc
.end
