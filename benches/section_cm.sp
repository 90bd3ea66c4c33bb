* section output common mode along a chain of eight sections
* ----------------------------------------------------------------------
* section_cm.sp   common-mode error and common-mode loop transconductance
* ----------------------------------------------------------------------
* Eight sections in a row, as in the 8-unit stage, on the shared bias at
* code 18, inputs of the first at vcm. Run with mismatch (--samples) it
* shows how far the section's common-mode loop lets each output stray.

* supply, reference and DAC at code 18
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
vb5   b5    vss   0
vb4   b4    vss   {vdd}
vb3   b3    vss   0
vb2   b2    vss   0
vb1   b1    vss   {vdd}
vb0   b0    vss   0

* operating-point hints, mid-range for every code
.nodeset v(vtune)=0.78 v(iref)={vdd - 1.3}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

* chain of eight sections
eip   o0p   vss   vcm   vss   1
ein   o0n   vss   vcm   vss   1
x1    o0p   o0n   o1p   o1n   vcm vtune vdd vss ttd_ap
x2    o1p   o1n   o2p   o2n   vcm vtune vdd vss ttd_ap
x3    o2p   o2n   o3p   o3n   vcm vtune vdd vss ttd_ap
x4    o3p   o3n   o4p   o4n   vcm vtune vdd vss ttd_ap
x5    o4p   o4n   o5p   o5n   vcm vtune vdd vss ttd_ap
x6    o5p   o5n   o6p   o6n   vcm vtune vdd vss ttd_ap
x7    o6p   o6n   o7p   o7n   vcm vtune vdd vss ttd_ap
x8    o7p   o7n   o8p   o8n   vcm vtune vdd vss ttd_ap

* common-mode probe current into each output of the fourth section
ipp   vss   o4p   dc 0
ipn   vss   o4n   dc 0

.control
set num_threads=1
* KLU halves the operating-point time against the default SPARSE (not for .noise)
option klu
op
let worst = 0
let cm4 = (v(o4p) + v(o4n))/2
set cm4_v = "$&cm4"
foreach k 1 2 3 4 5 6 7 8
  let err = 1e3*((v(o{$k}p) + v(o{$k}n))/2 - v(vcm))
  echo "section_cm{$k}_error_mv = $&err"
  if abs(err) gt worst
    let worst = abs(err)
  end
end
echo "section_cm_worst_mv = $&worst"

* 1 uA into each output of the fourth section
alter ipp dc = 1u
alter ipn dc = 1u
op
let gm = 1e6*1u/((v(o4p) + v(o4n))/2 - $cm4_v)
echo "section_cm_gm_us = $&gm"
.endc
.end
