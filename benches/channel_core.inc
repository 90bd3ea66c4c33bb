* ----------------------------------------------------------------------
* channel_core.inc   channel core with static logic-side pins
* ----------------------------------------------------------------------
* The including deck defines bias_code and delay_code and the tone sources
* vsp and vsn. The delay-code sources can be altered in a control block.
.include $ROOT/cells/ttd_stage4.spice
.include $ROOT/cells/ttd_stage2.spice
.include $ROOT/cells/ttd_stage1.spice
.include $ROOT/cells/ttd_channel.spice

* supply and source resistance, 1 kOhm a side
vdd   vdd   0     {vdd}
vss   vss   0     0
rsp   sp    inp   1k
rsn   sn    inn   1k

* core and sampling capacitors
xcore inp inn outp outn cal_done vc3n vc2n vc1n vc0n bb5 bb4 bb3 bb2 bb1 bb0 swapl lclkl donel decl vdd vss ttd_core
xclp  outp  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln  outn  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* bias code bits
vbb5  bb5   vss   {vdd*(floor(bias_code/32) - 2*floor(bias_code/64))}
vbb4  bb4   vss   {vdd*(floor(bias_code/16) - 2*floor(bias_code/32))}
vbb3  bb3   vss   {vdd*(floor(bias_code/8) - 2*floor(bias_code/16))}
vbb2  bb2   vss   {vdd*(floor(bias_code/4) - 2*floor(bias_code/8))}
vbb1  bb1   vss   {vdd*(floor(bias_code/2) - 2*floor(bias_code/4))}
vbb0  bb0   vss   {vdd*(floor(bias_code/1) - 2*floor(bias_code/2))}

* delay code bits
vc3   vc3n  vss   {vdd*(floor(delay_code/8) - 2*floor(delay_code/16))}
vc2   vc2n  vss   {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vc1   vc1n  vss   {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vc0   vc0n  vss   {vdd*(floor(delay_code/1) - 2*floor(delay_code/2))}

* operating-point hints
* From ngspice's default start every operating point falls back to gmin
* stepping (866 Newton iterations at tt); with the signal path at VCM and the
* hints below it takes under 50, to the same solution. The buffers'
* common-mode gates sit at 1.02 V at tt and 0.82 V at ss_1v7_0c, and a hint
* at either end sends the other corner to gmin stepping, so it is set between.
.nodeset v(xcore.vcm)=1.25
.nodeset v(xcore.l0p)=1.25 v(xcore.l0n)=1.25 v(xcore.l1p)=1.25 v(xcore.l1n)=1.25
.nodeset v(xcore.l2p)=1.25 v(xcore.l2n)=1.25 v(xcore.l3p)=1.25 v(xcore.l3n)=1.25
.nodeset v(xcore.l4p)=1.25 v(xcore.l4n)=1.25 v(xcore.l5p)=1.25 v(xcore.l5n)=1.25
.nodeset v(xcore.l6p)=1.25 v(xcore.l6n)=1.25 v(xcore.l7p)=1.25 v(xcore.l7n)=1.25
.nodeset v(xcore.xb0.y)=0.87 v(xcore.xb1.y)=0.87 v(xcore.xb2.y)=0.87 v(xcore.xb3.y)=0.87

* reference and dac
* The tail current is exponential in the code, so vtune is close to linear in it.
.nodeset v(xcore.vtune)={0.62 + 0.0035*bias_code} v(xcore.iref)={vdd - 1.17}
.nodeset v(xcore.xbias.ncore)={vdd - 0.8} v(xcore.xbias.pcore)={vdd - 1.28} v(xcore.xbias.pleg)={vdd - 1.15}

* pair sources and load-mirror node of every section
* At code 0 the sections' operating point falls back to gmin stepping without
* these; they fall about 3 mV a code. The 8-unit stage is simulated from its
* extraction, which names these nets xapN_s1a. ngspice fails a deck whose
* hint names a missing instance, so a run on the stage's schematic needs
* the dotted names in place of these.
.param hint_pair = {0.516 - 0.0032*bias_code}
.param hint_mirror = {0.508 - 0.0035*bias_code}
.nodeset v(xcore.xs8.xap1_s1a)={hint_pair} v(xcore.xs8.xap1_s1b)={hint_pair} v(xcore.xs8.xap1_s2a)={hint_pair} v(xcore.xs8.xap1_s2b)={hint_pair} v(xcore.xs8.xap1_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap2_s1a)={hint_pair} v(xcore.xs8.xap2_s1b)={hint_pair} v(xcore.xs8.xap2_s2a)={hint_pair} v(xcore.xs8.xap2_s2b)={hint_pair} v(xcore.xs8.xap2_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap3_s1a)={hint_pair} v(xcore.xs8.xap3_s1b)={hint_pair} v(xcore.xs8.xap3_s2a)={hint_pair} v(xcore.xs8.xap3_s2b)={hint_pair} v(xcore.xs8.xap3_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap4_s1a)={hint_pair} v(xcore.xs8.xap4_s1b)={hint_pair} v(xcore.xs8.xap4_s2a)={hint_pair} v(xcore.xs8.xap4_s2b)={hint_pair} v(xcore.xs8.xap4_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap5_s1a)={hint_pair} v(xcore.xs8.xap5_s1b)={hint_pair} v(xcore.xs8.xap5_s2a)={hint_pair} v(xcore.xs8.xap5_s2b)={hint_pair} v(xcore.xs8.xap5_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap6_s1a)={hint_pair} v(xcore.xs8.xap6_s1b)={hint_pair} v(xcore.xs8.xap6_s2a)={hint_pair} v(xcore.xs8.xap6_s2b)={hint_pair} v(xcore.xs8.xap6_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap7_s1a)={hint_pair} v(xcore.xs8.xap7_s1b)={hint_pair} v(xcore.xs8.xap7_s2a)={hint_pair} v(xcore.xs8.xap7_s2b)={hint_pair} v(xcore.xs8.xap7_nl)={hint_mirror}
.nodeset v(xcore.xs8.xap8_s1a)={hint_pair} v(xcore.xs8.xap8_s1b)={hint_pair} v(xcore.xs8.xap8_s2a)={hint_pair} v(xcore.xs8.xap8_s2b)={hint_pair} v(xcore.xs8.xap8_nl)={hint_mirror}
.nodeset v(xcore.xs4.xap1.s1a)={hint_pair} v(xcore.xs4.xap1.s1b)={hint_pair} v(xcore.xs4.xap1.s2a)={hint_pair} v(xcore.xs4.xap1.s2b)={hint_pair} v(xcore.xs4.xap1.nl)={hint_mirror}
.nodeset v(xcore.xs4.xap2.s1a)={hint_pair} v(xcore.xs4.xap2.s1b)={hint_pair} v(xcore.xs4.xap2.s2a)={hint_pair} v(xcore.xs4.xap2.s2b)={hint_pair} v(xcore.xs4.xap2.nl)={hint_mirror}
.nodeset v(xcore.xs4.xap3.s1a)={hint_pair} v(xcore.xs4.xap3.s1b)={hint_pair} v(xcore.xs4.xap3.s2a)={hint_pair} v(xcore.xs4.xap3.s2b)={hint_pair} v(xcore.xs4.xap3.nl)={hint_mirror}
.nodeset v(xcore.xs4.xap4.s1a)={hint_pair} v(xcore.xs4.xap4.s1b)={hint_pair} v(xcore.xs4.xap4.s2a)={hint_pair} v(xcore.xs4.xap4.s2b)={hint_pair} v(xcore.xs4.xap4.nl)={hint_mirror}
.nodeset v(xcore.xs2.xap1.s1a)={hint_pair} v(xcore.xs2.xap1.s1b)={hint_pair} v(xcore.xs2.xap1.s2a)={hint_pair} v(xcore.xs2.xap1.s2b)={hint_pair} v(xcore.xs2.xap1.nl)={hint_mirror}
.nodeset v(xcore.xs2.xap2.s1a)={hint_pair} v(xcore.xs2.xap2.s1b)={hint_pair} v(xcore.xs2.xap2.s2a)={hint_pair} v(xcore.xs2.xap2.s2b)={hint_pair} v(xcore.xs2.xap2.nl)={hint_mirror}
.nodeset v(xcore.xs1.xap1.s1a)={hint_pair} v(xcore.xs1.xap1.s1b)={hint_pair} v(xcore.xs1.xap1.s2a)={hint_pair} v(xcore.xs1.xap1.s2b)={hint_pair} v(xcore.xs1.xap1.nl)={hint_mirror}

* section chain of each stage
.nodeset v(xcore.xs8.rp)=1.25 v(xcore.xs8.dp0)=1.25 v(xcore.xs8.dp1)=1.25 v(xcore.xs8.dp2)=1.25 v(xcore.xs8.dp3)=1.25
.nodeset v(xcore.xs8.dp4)=1.25 v(xcore.xs8.dp5)=1.25 v(xcore.xs8.dp6)=1.25 v(xcore.xs8.dp7)=1.25 v(xcore.xs8.dp8)=1.25
.nodeset v(xcore.xs8.rn)=1.25 v(xcore.xs8.dn0)=1.25 v(xcore.xs8.dn1)=1.25 v(xcore.xs8.dn2)=1.25 v(xcore.xs8.dn3)=1.25
.nodeset v(xcore.xs8.dn4)=1.25 v(xcore.xs8.dn5)=1.25 v(xcore.xs8.dn6)=1.25 v(xcore.xs8.dn7)=1.25 v(xcore.xs8.dn8)=1.25
.nodeset v(xcore.xs4.rp)=1.25 v(xcore.xs4.dp0)=1.25 v(xcore.xs4.dp1)=1.25 v(xcore.xs4.dp2)=1.25 v(xcore.xs4.dp3)=1.25
.nodeset v(xcore.xs4.dp4)=1.25
.nodeset v(xcore.xs4.rn)=1.25 v(xcore.xs4.dn0)=1.25 v(xcore.xs4.dn1)=1.25 v(xcore.xs4.dn2)=1.25 v(xcore.xs4.dn3)=1.25
.nodeset v(xcore.xs4.dn4)=1.25
.nodeset v(xcore.xs2.rp)=1.25 v(xcore.xs2.dp0)=1.25 v(xcore.xs2.dp1)=1.25 v(xcore.xs2.dp2)=1.25
.nodeset v(xcore.xs2.rn)=1.25 v(xcore.xs2.dn0)=1.25 v(xcore.xs2.dn1)=1.25 v(xcore.xs2.dn2)=1.25
.nodeset v(xcore.xs1.rp)=1.25 v(xcore.xs1.dp0)=1.25 v(xcore.xs1.dp1)=1.25
.nodeset v(xcore.xs1.rn)=1.25 v(xcore.xs1.dn0)=1.25 v(xcore.xs1.dn1)=1.25

* calibration pins idle
vsw   swapl vss   0
vlk   lclkl vss   0
vdn   donel vss   0
