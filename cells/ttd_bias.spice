* ----------------------------------------------------------------------
* ttd_bias.spice   constant-gm reference with start-up and vcm
* ----------------------------------------------------------------------
.subckt ttd_bias iref vbias vcm vdd vss

* core nfets, K = 8
* The K side runs at half the diode's length to keep ncore light for start-up.
xn1_0    ncore  ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ diode, long for matching
xn1_1    ncore  ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_0    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ K x diode
xn2_1    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_2    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_3    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_4    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_5    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_6    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_7    pcore  ncore  rtop   vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core resistor
xr0      rtop   r1     vss  sky130_fd_pr__res_high_po w=1.41 l=51.4
xr1      r1     r2     vss  sky130_fd_pr__res_high_po w=1.41 l=51.4
xr2      r2     r3     vss  sky130_fd_pr__res_high_po w=1.41 l=51.4
xr3      r3     vss    vss  sky130_fd_pr__res_high_po w=1.41 l=51.4

* core pmos mirror
* Long and at low gm/Id, because their ratio error is the largest term of the
* dac current sigma. The vbias and vcm legs hang on pleg, to leave them headroom.
xp1_0    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_1    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_2    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_3    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_4    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_5    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_6    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_7    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1_8    ncore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_0    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_1    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_2    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_3    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_4    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_5    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_6    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_7    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_8    pcore  pcore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
xs1      pcore  kick   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ pulls pcore down from the dead state
xs2      kick   ncore  vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58           $ weak pull-up, off once ncore is up
xs3      kick   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ holds kick low in operation

* dac reference, buffered from the core loop
xn3_0    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ half length, 5 uA each; 60 uA, so iref recovers fast from a group edge and code 0 sits below the fast-cold crossing
xn3_1    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_2    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_3    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_4    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_5    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_6    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_7    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_8    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_9    iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_10   iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3_11   iref   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3_0    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82        $ same unit as the dac; 88 of them put 0.68 uA in each dac unit
xp3_1    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_2    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_3    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_4    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_5    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_6    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_7    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_8    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_9    iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_10   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_11   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_12   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_13   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_14   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_15   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_16   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_17   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_18   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_19   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_20   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_21   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_22   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_23   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_24   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_25   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_26   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_27   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_28   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_29   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_30   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_31   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_32   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_33   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_34   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_35   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_36   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_37   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_38   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_39   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_40   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_41   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_42   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_43   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_44   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_45   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_46   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_47   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_48   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_49   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_50   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_51   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_52   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_53   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_54   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_55   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_56   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_57   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_58   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_59   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_60   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_61   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_62   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_63   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_64   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_65   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_66   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_67   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_68   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_69   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_70   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_71   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_72   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_73   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_74   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_75   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_76   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_77   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_78   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_79   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_80   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_81   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_82   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_83   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_84   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_85   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_86   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82
xp3_87   iref   iref   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.12 l=3.5 ad=0.6148 as=0.6148 pd=4.82 ps=4.82

* leg reference
xn4_0    pleg   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ copies of the core diode unit
xn4_1    pleg   ncore  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_0    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_1    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_2    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_3    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_4    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_5    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_6    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_7    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp4_8    pleg   pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbias leg
xpb_0    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_1    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_2    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_3    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_4    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_5    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_6    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_7    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_8    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_9    vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_10   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_11   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_12   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_13   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_14   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_15   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_16   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb_17   vbias  pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_0    vbias  vbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ unit diode, 5 uA
xnb_1    vbias  vbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ unit diode, 5 uA

* vcm leg
xpc_0    vcm    pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_1    vcm    pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_2    vcm    pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_3    vcm    pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_4    vcm    pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc_5    vcm    pleg   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc0     vcm    ctop   vss  sky130_fd_pr__res_high_po w=0.69 l=55
xnct_0   ctop   ctop   cmid   vss  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ strong inversion, rises when hot
xnct_1   ctop   ctop   cmid   vss  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnct_2   ctop   ctop   cmid   vss  sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xncb_0   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58            $ weak inversion, falls when hot
xncb_1   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_2   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_3   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_4   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_5   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_6   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_7   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_8   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_9   cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_10  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_11  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_12  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_13  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_14  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_15  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_16  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_17  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_18  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_19  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_20  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_21  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_22  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncb_23  cmid   cmid   vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcc      vcm    vss    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

cw_pcore pcore  vss    5f   $ wire estimate
cw_iref  iref   vss    20f  $ wire estimate
cw_pleg  pleg   vss    5f   $ wire estimate
cw_vbias vbias  vss    20f  $ wire estimate
cw_vcm   vcm    vss    20f  $ wire estimate
.ends ttd_bias
