* ----------------------------------------------------------------------
* ttd_ap.spice   unit gm-C all-pass delay section
* ----------------------------------------------------------------------
.subckt ttd_ap inp inn outp outn vcm vtune vdd vss

* input transconductor
xm1a  d1a   inp    s1a   vss  sky130_fd_pr__nfet_01v8   w=2.12 l=1   ad=0.61 as=0.61 pd=4.82 ps=4.82   $ gm1/G 1.02 against the load pair, unit gain at 5 MHz
xm1b  d1b   inn    s1b   vss  sky130_fd_pr__nfet_01v8   w=2.12 l=1   ad=0.61 as=0.61 pd=4.82 ps=4.82   $ matched to xm1a
xr1   s1a   s1b    vss        sky130_fd_pr__res_high_po w=0.69 l=8                                   $ about 4 kOhm, T near 0.3 so the tail current still tunes Gm
xt1a  s1a   vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=8    l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6   $ four vtune units, 20 uA
xt1b  s1b   vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=8    l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6   $ four vtune units, 20 uA
xc1a  outn  vcasn  d1a   vss  sky130_fd_pr__nfet_01v8   w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode keeps go under 0.2% of Gm
xc1b  outp  vcasn  d1b   vss  sky130_fd_pr__nfet_01v8   w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matched to xc1a

* load transconductor
xm2a  d2a   outp   s2a   vss  sky130_fd_pr__nfet_01v8   w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ sets G, gates on the outputs
xm2b  d2b   outn   s2b   vss  sky130_fd_pr__nfet_01v8   w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matched to xm2a
xr2   s2a   s2b    vss        sky130_fd_pr__res_high_po w=0.69 l=8                                   $ same degeneration as xr1, so gm1/G holds over code
xt2a  s2a   vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=8    l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6   $ four vtune units, 20 uA
xt2b  s2b   vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=8    l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6   $ four vtune units, 20 uA
xc2a  outp  vcasn  d2a   vss  sky130_fd_pr__nfet_01v8   w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode
xc2b  outn  vcasn  d2b   vss  sky130_fd_pr__nfet_01v8   w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ cascode

* cascoded pmos loads
xp1a  pa    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=38   l=0.5 ad=11.0 as=11.0 pd=76.6 ps=76.6   $ 42 uA, Vdsat 0.13 V, six times the diode xpd
xp1b  pb    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=38   l=0.5 ad=11.0 as=11.0 pd=76.6 ps=76.6   $ matched to xp1a
xq1a  outp  vcasp  pa    vdd  sky130_fd_pr__pfet_01v8   w=38   l=0.5 ad=11.0 as=11.0 pd=76.6 ps=76.6   $ cascode, 0.45 V left for both at 1.7 V
xq1b  outn  vcasp  pb    vdd  sky130_fd_pr__pfet_01v8   w=38   l=0.5 ad=11.0 as=11.0 pd=76.6 ps=76.6   $ cascode

* feedforward followers and capacitors
xf1a  vdd   inn    fa    vss  sky130_fd_pr__nfet_01v8   w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the opposite input, gain a 0.85
xf1b  vdd   inp    fb    vss  sky130_fd_pr__nfet_01v8   w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xf1a
xtfa  fa    vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=8    l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 20 uA, output resistance tracks 1/G
xtfb  fb    vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=8    l=1   ad=2.32 as=2.32 pd=16.6 ps=16.6   $ 20 uA
xcfa  outp  fa     sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5                                           $ Cf 0.62 pF, 12.5 ns at the typical code
xcfb  outn  fb     sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5                                           $ matched to xcfa

* common-mode feedback
xs1   vdd   outp   cms1  vss  sky130_fd_pr__nfet_01v8   w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ long, low gm keeps the loop well below the vpb pole
xs2   vpb   vcm    cms1  vss  sky130_fd_pr__nfet_01v8   w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reference side
xs3   vdd   outn   cms2  vss  sky130_fd_pr__nfet_01v8   w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sense at gates, no resistor on the outputs
xs4   vpb   vcm    cms2  vss  sky130_fd_pr__nfet_01v8   w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reference side
xts1  cms1  vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half unit, 2.2 uA
xts2  cms2  vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half unit, 2.2 uA
xtf   vpb   vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fixed share of the load current
xpd   vpb   vpb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=5    l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6   $ load mirror diode

* cascode bias
xpn   vcasn vpb    vdd   vdd  sky130_fd_pr__pfet_01v8   w=3.75 l=0.5 ad=1.09 as=1.09 pd=8.08 ps=8.08   $ about 5 uA into the stack
xn1   vcasn vcasn  n1    vss  sky130_fd_pr__nfet_01v8   w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two Vgs, 1.58 V at typical
xn2   n1    n1     vss   vss  sky130_fd_pr__nfet_01v8   w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lower diode
xpp   vcasp vcasp  vdd   vdd  sky130_fd_pr__pfet_01v8   w=1    l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak diode, vcasp 0.33 V keeps xp1a saturated
xnp   vcasp vtune  vss   vss  sky130_fd_pr__nfet_01v8   w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half unit
.ends ttd_ap
