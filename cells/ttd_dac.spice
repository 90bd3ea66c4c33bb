* ----------------------------------------------------------------------
* ttd_dac.spice   6-bit pmos current dac into the vtune diode
* ----------------------------------------------------------------------
.subckt ttd_dac b5 b4 b3 b2 b1 b0 iref vtune vdd vss

* Units are long and at low gm/Id for matching. The switches are sized for 2.2 uA
* a unit with vtune at 0.8 V, at ss and 1.7 V.

* offset leg, 6 units
xpoff_0  doff   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpoff_1  doff   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpoff_2  doff   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpoff_3  doff   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpoff_4  doff   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpoff_5  doff   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsoff    doff   vdd    vtune  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* leg 5, 32 units
xp5_0    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_1    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_2    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_3    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_4    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_5    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_6    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_7    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_8    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_9    d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_10   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_11   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_12   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_13   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_14   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_15   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_16   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_17   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_18   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_19   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_20   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_21   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_22   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_23   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_24   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_25   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_26   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_27   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_28   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_29   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_30   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp5_31   d5     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs5      d5     b5     vtune  vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsd5     d5     nb5    dump   vss  sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xip5     nb5    b5     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin5     nb5    b5     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* leg 4, 16 units
xp4_0    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_1    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_2    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_3    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_4    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_5    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_6    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_7    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_8    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_9    d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_10   d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_11   d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_12   d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_13   d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_14   d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp4_15   d4     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs4      d4     b4     vtune  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsd4     d4     nb4    dump   vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xip4     nb4    b4     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4     nb4    b4     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* leg 3, 8 units
xp3_0    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_1    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_2    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_3    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_4    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_5    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_6    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp3_7    d3     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs3      d3     b3     vtune  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd3     d3     nb3    dump   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xip3     nb3    b3     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3     nb3    b3     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* leg 2, 4 units
xp2_0    d2     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2_1    d2     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2_2    d2     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp2_3    d2     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs2      d2     b2     vtune  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd2     d2     nb2    dump   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip2     nb2    b2     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2     nb2    b2     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* leg 1, 2 units
xp1_0    d1     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xp1_1    d1     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs1      d1     b1     vtune  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd1     d1     nb1    dump   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1     nb1    b1     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1     nb1    b1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* leg 0, 1 unit
xp0_0    d0     iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs0      d0     b0     vtune  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd0     d0     nb0    dump   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip0     nb0    b0     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0     nb0    b0     vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dump diode, a copy of the vtune diode, keeps an idle leg near vtune
xndd_0_0 dump   dump   dump0_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_0_1 dump0_1 dump   dump0_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_0_2 dump0_2 dump   vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_1_0 dump   dump   dump1_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_1_1 dump1_1 dump   dump1_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_1_2 dump1_2 dump   vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_2_0 dump   dump   dump2_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_2_1 dump2_1 dump   dump2_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_2_2 dump2_2 dump   vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_3_0 dump   dump   dump3_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_3_1 dump3_1 dump   dump3_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_3_2 dump3_2 dump   vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_4_0 dump   dump   dump4_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_4_1 dump4_1 dump   dump4_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_4_2 dump4_2 dump   vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_5_0 dump   dump   dump5_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_5_1 dump5_1 dump   dump5_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xndd_5_2 dump5_2 dump   vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98

* vtune diode
* Stacks of 1 um devices, so the diode tracks the 1 um tail units over the corners.
* A single 4 um device moved the unit current by 15 % against them between corners.
xnd_0_0  vtune  vtune  vtune0_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_0_1  vtune0_1 vtune  vtune0_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_0_2  vtune0_2 vtune  vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_1_0  vtune  vtune  vtune1_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_1_1  vtune1_1 vtune  vtune1_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_1_2  vtune1_2 vtune  vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_2_0  vtune  vtune  vtune2_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_2_1  vtune2_1 vtune  vtune2_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_2_2  vtune2_2 vtune  vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_3_0  vtune  vtune  vtune3_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_3_1  vtune3_1 vtune  vtune3_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_3_2  vtune3_2 vtune  vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_4_0  vtune  vtune  vtune4_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_4_1  vtune4_1 vtune  vtune4_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_4_2  vtune4_2 vtune  vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_5_0  vtune  vtune  vtune5_1 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_5_1  vtune5_1 vtune  vtune5_2 vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98
xnd_5_2  vtune5_2 vtune  vss    vss  sky130_fd_pr__nfet_01v8 w=8.7 l=1 ad=2.523 as=2.523 pd=17.98 ps=17.98

cw_vtune vtune  vss    20f  $ wire estimate
.ends ttd_dac
