* ----------------------------------------------------------------------
* ttd_stage8.spice   switched stage of 8 unit sections
* ----------------------------------------------------------------------
.subckt ttd_stage8 inp inn outp outn sel vcm vtune vdd vss

* select complement
xpi   selb sel  vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ drives four switch gates, edges near 1 ns
xni   selb sel  vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ half the pmos

* input throws
xsip  inp  rp  dp0  sel selb vcm vdd vss ttd_spdt
xsin  inn  rn  dn0  sel selb vcm vdd vss ttd_spdt

* delay path
xap1  dp0 dn0 dp1 dn1 vcm vtune vdd vss ttd_ap
xap2  dp1 dn1 dp2 dn2 vcm vtune vdd vss ttd_ap
xap3  dp2 dn2 dp3 dn3 vcm vtune vdd vss ttd_ap
xap4  dp3 dn3 dp4 dn4 vcm vtune vdd vss ttd_ap
xap5  dp4 dn4 dp5 dn5 vcm vtune vdd vss ttd_ap
xap6  dp5 dn5 dp6 dn6 vcm vtune vdd vss ttd_ap
xap7  dp6 dn6 dp7 dn7 vcm vtune vdd vss ttd_ap
xap8  dp7 dn7 dp8 dn8 vcm vtune vdd vss ttd_ap

* output throws, section end on a and the reference wire on the clamped b
xsop  outp dp8 rp  selb sel vcm vdd vss ttd_spdt
xson  outn dn8 rn  selb sel vcm vdd vss ttd_spdt
.ends ttd_stage8
