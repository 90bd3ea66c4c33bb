* ----------------------------------------------------------------------
* ttd_buf.spice   line buffer, degenerated gm in unity feedback
* ----------------------------------------------------------------------
.subckt ttd_buf inp inn outp outn swap vcm vbias vdd vss g=1

* sizes, B0 set then B1 to B3 set (g below 0.75 selects B0)
.param unit = {g < 0.75 ? 4     : 4}       $ units in each tail device, 40 uA a pair at tt for a group delay near 1.5 ns
.param win  = {g < 0.75 ? 1     : 14}      $ 3.5 um2 a device for flicker noise, input near 35 fF with the crossover
.param wfb  = {g < 0.75 ? 8     : 14}      $ equal to the input pair, so their distortion cancels in the loop
.param lp   = {g < 0.75 ? 0.5   : 0.25}    $ short, to keep the pairs near weak inversion and the gate load small
.param wr   = {g < 0.75 ? 5.73  : 2.5}     $ wide halves, for matching and small end resistance
.param lrin = {g < 0.75 ? 8.12  : 19}      $ about 2.5 kOhm halves; more buys HD3 at the cost of load noise
.param lrfb = {g < 0.75 ? 19.24 : 19}
.param wcas = {g < 0.75 ? 16    : 16}      $ low Vgs, so the drains of the pairs keep 0.2 V at ss_1v7_0c
.param nld  = {g < 0.75 ? 15    : 16}      $ load fingers, 2.5 uA each at tt
.param wld  = {g < 0.75 ? 2.5   : 1.25}    $ load W/L of 4 a finger puts Vdsat near 0.13 V, against load noise
.param ll   = {g < 0.75 ? 0.15  : 0.3}     $ longer than B0 for output resistance and load matching
.param wlc  = {g < 0.75 ? 1.25  : 4}       $ wide cascodes, Vdsat near 0.11 V at ss_1v7_0c
.param ncm  = {g < 0.75 ? 2     : 2}       $ the sense pair carries half of the y current, so the loads track the tails
.param lcm  = {g < 0.75 ? 4     : 4}       $ long sense devices, low gm, for the common-mode phase margin
.param ny   = {g < 0.75 ? 4     : 4}       $ y fingers at the load finger current
.param lrb  = {g < 0.75 ? 36.66 : 14}      $ short, because the drop grows 40% from ss_1v7_0c to ss_1v7_85c
.param npb  = {g < 0.75 ? 2     : 1}       $ npb and lpb raise the Vsg of xpb over the cascodes' and give the load
.param lpb  = {g < 0.75 ? 0.5   : 0.8}     $ the rest of its headroom, which tracks the loads' Vdsat

* swap inverter
xiv1 swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xiv2 swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input crossover
xsw1 inp swapb ga vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 inp swap  ga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw3 inn swapb gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4 inn swap  gb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw5 inp swap  gb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw6 inp swapb gb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw7 inn swap  ga vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw8 inn swapb ga vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* Each pair has one tail under two half resistors, so tail noise stays common mode.
* The B0 halves are 5.73 um wide, because the contact resistance of 0.69 um halves
* alone exceeds half of its degeneration.
xi1  dn  ga    si1 vss sky130_fd_pr__nfet_01v8 w={win} l={lp} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
xi2  dp  gb    si2 vss sky130_fd_pr__nfet_01v8 w={win} l={lp} ad={0.29*win} as={0.29*win} pd={2*(win+0.29)} ps={2*(win+0.29)}
xri1 si1 ti    vss     sky130_fd_pr__res_high_po w={wr} l={lrin}
xri2 si2 ti    vss     sky130_fd_pr__res_high_po w={wr} l={lrin}
xti1 ti  vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={unit} mult={unit} ad=0.58 as=0.58 pd=4.58 ps=4.58
xti2 ti  vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={unit} mult={unit} ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback pair
xf1  dn  outn  sf1 vss sky130_fd_pr__nfet_01v8 w={wfb} l={lp} ad={0.29*wfb} as={0.29*wfb} pd={2*(wfb+0.29)} ps={2*(wfb+0.29)}
xf2  dp  outp  sf2 vss sky130_fd_pr__nfet_01v8 w={wfb} l={lp} ad={0.29*wfb} as={0.29*wfb} pd={2*(wfb+0.29)} ps={2*(wfb+0.29)}
xrf1 sf1 tf    vss     sky130_fd_pr__res_high_po w={wr} l={lrfb}
xrf2 sf2 tf    vss     sky130_fd_pr__res_high_po w={wr} l={lrfb}
xtf1 tf  vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={unit} mult={unit} ad=0.58 as=0.58 pd=4.58 ps=4.58
xtf2 tf  vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={unit} mult={unit} ad=0.58 as=0.58 pd=4.58 ps=4.58

* output branches
xc1  outn vcasn dn  vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.5 ad={0.29*wcas} as={0.29*wcas} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)}
xc2  outp vcasn dp  vss sky130_fd_pr__nfet_01v8 w={wcas} l=0.5 ad={0.29*wcas} as={0.29*wcas} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)}
xlc1 outn vcasp pn  vdd sky130_fd_pr__pfet_01v8 w={wlc} l=0.5  m={nld} mult={nld} ad={0.29*wlc} as={0.29*wlc} pd={2*(wlc+0.29)} ps={2*(wlc+0.29)}
xlc2 outp vcasp pp  vdd sky130_fd_pr__pfet_01v8 w={wlc} l=0.5  m={nld} mult={nld} ad={0.29*wlc} as={0.29*wlc} pd={2*(wlc+0.29)} ps={2*(wlc+0.29)}
xl1  pn   y     vdd vdd sky130_fd_pr__pfet_01v8 w={wld} l={ll} m={nld} mult={nld} ad={0.29*wld} as={0.29*wld} pd={2*(wld+0.29)} ps={2*(wld+0.29)}
xl2  pp   y     vdd vdd sky130_fd_pr__pfet_01v8 w={wld} l={ll} m={nld} mult={nld} ad={0.29*wld} as={0.29*wld} pd={2*(wld+0.29)} ps={2*(wld+0.29)}

* common-mode feedback
* B0's loads are l=0.15 because a longer pfet puts y below the source of its sense pair at ss and 1.7 V.
* B1 to B3 take l=0.3 and keep the sense pair out of triode with l=4 sense devices, whose Vgs puts scm lower.
xcs1 vdd  outp  scm vss sky130_fd_pr__nfet_01v8 w=1 l={lcm} ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs2 vdd  outn  scm vss sky130_fd_pr__nfet_01v8 w=1 l={lcm} ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr1 y    vcm   scm vss sky130_fd_pr__nfet_01v8 w=1 l={lcm} ad=0.29 as=0.29 pd=2.58 ps=2.58
xcr2 y    vcm   scm vss sky130_fd_pr__nfet_01v8 w=1 l={lcm} ad=0.29 as=0.29 pd=2.58 ps=2.58
xtc  scm  vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={ncm} mult={ncm} ad=0.58 as=0.58 pd=4.58 ps=4.58
xyc  y    vcasp yq  vdd sky130_fd_pr__pfet_01v8 w={wlc} l=0.5  m={ny}  mult={ny}  ad={0.29*wlc} as={0.29*wlc} pd={2*(wlc+0.29)} ps={2*(wlc+0.29)}
xbl  y    vbias vss vss sky130_fd_pr__nfet_01v8 w=2    l=1                ad=0.58   as=0.58   pd=4.58 ps=4.58
xy   yq   y     vdd vdd sky130_fd_pr__pfet_01v8 w={wld} l={ll} m={ny}  mult={ny}  ad={0.29*wld} as={0.29*wld} pd={2*(wld+0.29)} ps={2*(wld+0.29)}

* cascode bias
* One branch sets both gates. The drop on xrb and the Vsg of xpb over the cascodes' set the load
* headroom, and the drop also places vcasn. B0 takes about 0.2 V from xrb. B1 to B3 take about 60 mV
* from it and the rest from xpb, because the resistor's drop grows faster with temperature at ss
* than the loads' Vdsat does.
xrb  vdd   vcasn vss     sky130_fd_pr__res_high_po w=0.35 l={lrb}
xpb  vcasp vcasp vcasn vdd sky130_fd_pr__pfet_01v8 w=1.25 l={lpb} m={npb} mult={npb} ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtb  vcasp vbias vss   vss sky130_fd_pr__nfet_01v8 w=2    l=1                ad=0.58   as=0.58   pd=4.58 ps=4.58

* wire loads
cw_outp outp vss 5f  $ wire estimate
cw_outn outn vss 5f  $ wire estimate
cw_ga   ga   vss 3f  $ wire estimate
cw_gb   gb   vss 3f  $ wire estimate
cw_dn   dn   vss 3f  $ wire estimate
cw_dp   dp   vss 3f  $ wire estimate
cw_y    y    vss 3f  $ wire estimate
.ends ttd_buf
