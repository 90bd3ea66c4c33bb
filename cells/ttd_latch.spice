* ----------------------------------------------------------------------
* ttd_latch.spice   StrongARM comparator with NAND set-reset output
* ----------------------------------------------------------------------
.subckt ttd_latch inp inn clk q qb vdd vss

* clocked tail
* The tail is kept weak so that the pair works near weak inversion and its source
* hardly moves, which cuts both the regenerative pairs' share of the offset and the kickback.
xm0   tail clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.12 as=0.12 pd=1.42  ps=1.42

* input pair
xm1   d1   inp  tail vss sky130_fd_pr__nfet_01v8 w=20   l=1.7  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 34 um2, 0.82 mV offset sigma
xm2   d2   inn  tail vss sky130_fd_pr__nfet_01v8 w=20   l=1.7  ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 34 um2, 0.82 mV offset sigma

* regenerative pairs
xm3   o1   o2   d1   vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 4 um2, a tenth of its offset reaches the input
xm4   o2   o1   d2   vss sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 4 um2, a tenth of its offset reaches the input
xm5   o1   o2   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ turns on last, offset negligible
xm6   o2   o1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58  ps=2.58   $ turns on last, offset negligible

* reset switches
xm7   o1   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm8   o2   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm9   d1   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm10  d2   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* output buffers
* The first inverters switch low (about 0.7 V), so the losing output, which dips to
* about 0.8 V before the PMOS pair catches it, does not set the latch.
xm11  s1   o1   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm12  s1   o1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42
xm13  r1   o2   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm14  r1   o2   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42
xm15  sn   s1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm16  sn   s1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26
xm17  rn   r1   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xm18  rn   r1   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26  ps=2.26

* set-reset latch, q = nand(sn, qb)
xm19  q    sn   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm20  q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm21  q    sn   nq   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm22  nq   qb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm23  qb   rn   vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm24  qb   q    vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm25  qb   rn   nqb  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm26  nqb  q    vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* wiring
cw_tail  tail  vss  3f   $ wire estimate
cw_d1    d1    vss  3f   $ wire estimate
cw_d2    d2    vss  3f   $ wire estimate
cw_o1    o1    vss  3f   $ wire estimate
cw_o2    o2    vss  3f   $ wire estimate
cw_q     q     vss  2f   $ wire estimate
cw_qb    qb    vss  2f   $ wire estimate

.ends ttd_latch
