* ----------------------------------------------------------------------
* ttd_spdt.spice   transmission-gate single-pole double-throw switch
* ----------------------------------------------------------------------
.subckt ttd_spdt com a b sel selb vcm vdd vss

* reference throw, on while sel is low
xpa   com  sel   a    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6   $ 1 kOhm at 1.25 V, ss, 1.7 V, 0 C
xna   com  selb  a    vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ helps only below VCM

* delay throw, on while sel is high
xpb   com  selb  b    vdd  sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.6 ps=20.6   $ same as the reference throw, so both paths see equal loads
xnb   com  sel   b    vss  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same as xna

* shunt clamp of throw b while it is open
* Only throw b is clamped. A stage puts b on a node that nothing else drives
* (section input, reference wire), because a clamp on a driven section output
* pulls DC current out of the high-impedance VCM reference.
xpcb  b    sel   vcm  vdd  sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds the idle node at VCM
xncb  b    selb  vcm  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
.ends ttd_spdt
