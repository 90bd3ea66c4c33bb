* ----------------------------------------------------------------------
* ttd_digif.spice   two-inverter buffer at the logic boundary
* ----------------------------------------------------------------------
.subckt ttd_digif in out outb vdd vss

* input inverter
xm1   outb  in    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26   $ 4 fF input load
xm2   outb  in    vdd  vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* output inverter
xm3   out   outb  vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 0.4 ns edges into 150 fF
xm4   out   outb  vdd  vdd sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

cw_outb  outb  vss  2f   $ wire estimate

.ends ttd_digif
