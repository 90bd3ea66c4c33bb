* shared bias chain current at the typical code
* ----------------------------------------------------------------------
* bias_chain.sp   reference and dac into section tail replicas
* ----------------------------------------------------------------------
.include $ROOT/benches/typical_code.spice

* supply, reference and dac
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
vb5   b5    vss   {vdd*(floor(typical_code/32) - 2*floor(typical_code/64))}
vb4   b4    vss   {vdd*(floor(typical_code/16) - 2*floor(typical_code/32))}
vb3   b3    vss   {vdd*(floor(typical_code/8) - 2*floor(typical_code/16))}
vb2   b2    vss   {vdd*(floor(typical_code/4) - 2*floor(typical_code/8))}
vb1   b1    vss   {vdd*(floor(typical_code/2) - 2*floor(typical_code/4))}
vb0   b0    vss   {vdd*(floor(typical_code/1) - 2*floor(typical_code/2))}

* tail replicas, one 8/1 group of four units for each section
* Drains sit at 0.5 V, near a section tail's drain at VCM.
vtail tail  vss   0.5
xt0   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt1   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt2   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt3   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt4   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt5   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt6   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt7   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt8   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt9   tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt10  tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt11  tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt12  tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt13  tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xt14  tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

.control
set num_threads=1
op
let unit = -i(vtail)/60
let unit_ua = unit*1e6
let vtune_v = v(vtune)
let vcm_v = v(vcm)
let vbias_v = v(vbias)
if unit gt 0.1u
  echo "chain_unit_ua = $&unit_ua"
  echo "chain_vtune_v = $&vtune_v"
  echo "chain_vcm_v = $&vcm_v"
  echo "chain_vbias_v = $&vbias_v"
end
.endc
.end
