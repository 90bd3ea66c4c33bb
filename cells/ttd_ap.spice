* ----------------------------------------------------------------------
* ttd_ap.spice   unit gm-C all-pass delay section
* ----------------------------------------------------------------------
.subckt ttd_ap inp inn outp outn vcm vtune vdd vss

* input transconductor
xm1a_0   d1a    inp    s1a   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22    $ 33/32 of the load pair in width, current and conductance, so gm1/G holds at every bias
xm1a_1   d1a    inp    s1a   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22
xm1a_2   d1a    inp    s1a   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22
xm1a_3   d1a    inp    s1a   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22
xm1b_0   d1b    inn    s1b   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22    $ matched to xm1a
xm1b_1   d1b    inn    s1b   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22
xm1b_2   d1b    inn    s1b   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22
xm1b_3   d1b    inn    s1b   vss  sky130_fd_pr__nfet_01v8  w=2.32  l=1.2  ad=0.3364 as=0.6728 pd=2.61   ps=5.22
xr1   s1a  s1b   vss        sky130_fd_pr__res_high_po w=0.69 l=9.5   $ 32/33 of xr2 (l=9.5 against 10)
xt1a_0   s1a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.58   pd=2.29   ps=4.58    $ four vtune units a side
xt1a_1   s1a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt1a_2   s1a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt1a_3   s1a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_0   s1a    vtune  q1a1  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.58   as=0.29   pd=4.58   ps=2.29    $ eighth unit, eight units in series, the extra 1/32 of the input pair
xe1a_1   q1a1   vtune  q1a2  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_2   q1a2   vtune  q1a3  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_3   q1a3   vtune  q1a4  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_4   q1a4   vtune  q1a5  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_5   q1a5   vtune  q1a6  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_6   q1a6   vtune  q1a7  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1a_7   q1a7   vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt1b_0   s1b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt1b_1   s1b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt1b_2   s1b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt1b_3   s1b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_0   s1b    vtune  q1b1  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.58   as=0.29   pd=4.58   ps=2.29
xe1b_1   q1b1   vtune  q1b2  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_2   q1b2   vtune  q1b3  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_3   q1b3   vtune  q1b4  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_4   q1b4   vtune  q1b5  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_5   q1b5   vtune  q1b6  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_6   q1b6   vtune  q1b7  vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xe1b_7   q1b7   vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xc1a     outn   vcasn  d1a   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  ad=0.58   as=1.16   pd=4.29   ps=8.58    $ cascode, output conductance far below 0.2% of Gm
xc1b     outp   vcasn  d1b   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  ad=0.58   as=1.16   pd=4.29   ps=8.58

* load transconductor
xm2a_0   d2a    outp   s2a   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08    $ 10.8 um2 for flicker noise; W/L 7.5 keeps the tails saturated at code 63
xm2a_1   d2a    outp   s2a   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08
xm2a_2   d2a    outp   s2a   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08
xm2a_3   d2a    outp   s2a   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08
xm2b_0   d2b    outn   s2b   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08    $ matched to xm2a
xm2b_1   d2b    outn   s2b   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08
xm2b_2   d2b    outn   s2b   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08
xm2b_3   d2b    outn   s2b   vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.3262 as=0.6525 pd=2.54   ps=5.08
xr2   s2a  s2b   vss        sky130_fd_pr__res_high_po w=0.69 l=10   $ 5.2 kOhm, T near 0.7 at the typical code, for linearity at the calibration swing
xt2a_0   s2a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29    $ four vtune units a side
xt2a_1   s2a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt2a_2   s2a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt2a_3   s2a    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt2b_0   s2b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt2b_1   s2b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt2b_2   s2b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xt2b_3   s2b    vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xc2a     outp   vcasn  d2a   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  ad=0.58   as=1.16   pd=4.29   ps=8.58    $ cascode
xc2b     outn   vcasn  d2b   vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5  ad=0.58   as=1.16   pd=4.29   ps=8.58

* cascoded loads and their bias
xla_0    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29      $ 12 fingers a side, 6 units; L=3 for matching, Vdsat near 0.2 V at ss_1v7_85c code 63
xla_1    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_2    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_3    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_4    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_5    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_6    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_7    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_8    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_9    pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_10   pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xla_11   pa     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xqa_0    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=2.436  pd=8.69   ps=17.38   $ wide, low Vdsat for the stack headroom
xqa_1    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqa_2    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqa_3    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqa_4    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=2.436  as=1.218  pd=17.38  ps=8.69
xqa_5    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=2.436  as=1.218  pd=17.38  ps=8.69
xqa_6    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqa_7    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqa_8    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqa_9    outp   vcasp  pa    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=2.436  pd=8.69   ps=17.38
xlb_0    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29      $ matched to the a side
xlb_1    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_2    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_3    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_4    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_5    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_6    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_7    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_8    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_9    pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_10   pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xlb_11   pb     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=1.305  as=1.305  pd=9.29   ps=9.29
xqb_0    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=2.436  pd=8.69   ps=17.38   $ matched to xqa
xqb_1    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqb_2    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqb_3    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqb_4    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=2.436  as=1.218  pd=17.38  ps=8.69
xqb_5    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=2.436  as=1.218  pd=17.38  ps=8.69
xqb_6    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqb_7    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqb_8    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=1.218  pd=8.69   ps=8.69
xqb_9    outn   vcasp  pb    vdd  sky130_fd_pr__pfet_01v8  w=8.4   l=0.5  ad=1.218  as=2.436  pd=8.69   ps=17.38
xld_0    pd     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=2.61   as=1.305  pd=18.58  ps=9.29    $ diode, two load fingers on one vtune unit; with the trims' pull-down, the outputs settle within 10 mV 200 ns after a code step
xld_1    pd     vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=9     l=3    ad=2.61   as=1.305  pd=18.58  ps=9.29
xqd_0    vpl    vcasp  pd    vdd  sky130_fd_pr__pfet_01v8  w=5.6   l=0.5  ad=0.812  as=1.624  pd=5.89   ps=11.78     $ cascode in the diode leg, so the diode sees the loads' Vds
xqd_1    vpl    vcasp  pd    vdd  sky130_fd_pr__pfet_01v8  w=5.6   l=0.5  ad=0.812  as=1.624  pd=5.89   ps=11.78
xml      vpl    vcm    nl    vss  sky130_fd_pr__nfet_01v8  w=2.25  l=1.2  ad=0.6525 as=0.6525 pd=5.08   ps=5.08    $ quarter-density copy of a load pair device on vcm, holds xtl's Vds near the tails'
xtl      nl     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.58   as=0.29   pd=4.58   ps=2.29    $ one vtune unit feeds the load mirror
xpp      vcasp  vcasp  vdd   vdd  sky130_fd_pr__pfet_01v8  w=3.8   l=4    ad=1.102  as=1.102  pd=8.18   ps=8.18    $ vcasp splits the 0.35 V above VCM between load and cascode at ss_1v7_0c and ss_1v7_85c
xnp      vcasp  vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ half unit

* common-mode trim
xk1a_0   d1a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29     $ trim, one unit at balance, so it can pull a falling code's excess load current down; W/L 12 keeps vpb high for xs2 at ss_1v7_0c, small area keeps the vpb pole fast
xk1a_1   d1a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk1a_2   d1a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk1a_3   d1a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk1b_0   d1b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk1b_1   d1b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk1b_2   d1b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk1b_3   d1b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2a_0   d2a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2a_1   d2a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2a_2   d2a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2a_3   d2a    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2b_0   d2b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2b_1   d2b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2b_2   d2b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xk2b_3   d2b    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=6     l=0.5  ad=0.87   as=0.87   pd=6.29   ps=6.29
xpd_0    vpb    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4.6   l=0.5  ad=0.667  as=1.334  pd=4.89   ps=9.78     $ trim diode, 9.2/24 of a node's trims against the sense pairs' half unit, centres the common mode
xpd_1    vpb    vpb    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4.6   l=0.5  ad=0.667  as=1.334  pd=4.89   ps=9.78
xs1      vdd    outp   cms1  vss  sky130_fd_pr__nfet_01v8  w=2     l=3    ad=0.58   as=0.58   pd=4.58   ps=4.58      $ near weak inversion for gm; long enough that cms sits low for xs2 at ss_1v7_0c
xs2      vpb    vcm    cms1  vss  sky130_fd_pr__nfet_01v8  w=2     l=3    ad=0.29   as=0.58   pd=2.29   ps=4.58      $ reference side
xs3      vdd    outn   cms2  vss  sky130_fd_pr__nfet_01v8  w=2     l=3    ad=0.58   as=0.58   pd=4.58   ps=4.58
xs4      vpb    vcm    cms2  vss  sky130_fd_pr__nfet_01v8  w=2     l=3    ad=0.29   as=0.58   pd=2.29   ps=4.58
xts1_0   cms1   vtune  ts1_1 vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.58   as=0.29   pd=4.58   ps=2.29      $ half unit, two units in series
xts1_1   ts1_1  vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xts2_0   cms2   vtune  ts2_1 vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.58   as=0.29   pd=4.58   ps=2.29
xts2_1   ts2_1  vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xcma  outp  vpb    sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ common mode through capacitors to the trims, phase margin at low codes
xcmb  outn  vpb    sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* feedforward followers and capacitors
xf1a_0   vdd    inn    fa    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ copy of the opposite input, gain a near 0.83
xf1a_1   vdd    inn    fa    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xf1b_0   vdd    inp    fb    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xf1b_1   vdd    inp    fb    vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xtfa_0   fa     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29    $ four vtune units, about 20 uA at the typical code
xtfa_1   fa     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xtfa_2   fa     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xtfa_3   fa     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xtfb_0   fb     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xtfb_1   fb     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xtfb_2   fb     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xtfb_3   fb     vtune  vss   vss  sky130_fd_pr__nfet_01v8  w=2     l=1    ad=0.29   as=0.29   pd=2.29   ps=2.29
xcfa_0  outp  fa     sky130_fd_pr__cap_mim_m3_1 w=10.2 l=18.55  $ Cf 0.78 pF, 12.5 ns near code 14 at typical with the drawn stage's 43 fF plate fringe and 64 fF of wiring
xcfa_1  outp  fa     sky130_fd_pr__cap_mim_m3_1 w=10.2 l=18.55
xcfb_0  outn  fb     sky130_fd_pr__cap_mim_m3_1 w=10.2 l=18.55
xcfb_1  outn  fb     sky130_fd_pr__cap_mim_m3_1 w=10.2 l=18.55
* nmos cascode bias
xpn      vcasn  vpl    vdd   vdd  sky130_fd_pr__pfet_01v8  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58    $ cascode bias leg
xn1      vcasn  vcasn  n1    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58    $ replica of the cascodes
xn2      n1     n1     vss   vss  sky130_fd_pr__nfet_01v8  w=1     l=5    ad=0.29   as=0.29   pd=2.58   ps=2.58    $ long diode, drains of the pairs near 0.7 V

.ends ttd_ap
