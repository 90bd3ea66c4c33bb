* ----------------------------------------------------------------------
* bias_search.inc   bias code search on the latch criterion
* ----------------------------------------------------------------------
* Control lines only. The deck must hold sources vbb5..vbb0 on the bias
* bits, vc3..vc0 on the delay code, and the tone sources vsp and vsn.
* A bit is kept while the 8-unit stage output is still positive at the
* tone's rising zero crossing (imag(H) > 0), as the latch decides it.
* Comparisons use gt and ge, because > in a control line is a redirection.
* Search state lives in variables, because vectors die with their plot.
op
let vsupply = v(vdd)
set vs = "$&vsupply"
alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
set code = 0
set step = 32
while $step ge 1
  let trial = $code + $step
  set trialv = "$&trial"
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
  op
  ac lin 1 5meg 5meg
  let stage8 = (v(xcore.l1p) - v(xcore.l1n))/(v(sp) - v(sn))
  let keep = imag(stage8) gt 0
  if keep
    set code = $trialv
  end
  let half = $step/2
  set step = "$&half"
end
let level5 = $vs*(floor($code/32) - 2*floor($code/64))
let level4 = $vs*(floor($code/16) - 2*floor($code/32))
let level3 = $vs*(floor($code/8) - 2*floor($code/16))
let level2 = $vs*(floor($code/4) - 2*floor($code/8))
let level1 = $vs*(floor($code/2) - 2*floor($code/4))
let level0 = $vs*(floor($code/1) - 2*floor($code/2))
alter vbb5 dc = $&level5
alter vbb4 dc = $&level4
alter vbb3 dc = $&level3
alter vbb2 dc = $&level2
alter vbb1 dc = $&level1
alter vbb0 dc = $&level0
echo "bias_code = $code"
