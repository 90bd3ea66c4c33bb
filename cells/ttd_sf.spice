* ----------------------------------------------------------------------
* ttd_sf.spice   output source-follower pair
* ----------------------------------------------------------------------
.subckt ttd_sf inp inn outp outn vbias vdd vss

* followers
xf1 vdd  inp   outp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ low vgs keeps outputs near 0.45 V at ss
xf2 vdd  inn   outn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sinks, 8 units each
xt1 outp vbias vss  vss sky130_fd_pr__nfet_01v8 w=2  l=1   m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 outn vbias vss  vss sky130_fd_pr__nfet_01v8 w=2  l=1   m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cw_outp outp vss 15f  $ wire estimate
cw_outn outn vss 15f  $ wire estimate
.ends ttd_sf
