* switch on-resistance over the common-mode range
* ----------------------------------------------------------------------
* spdt.sp   SPDT on-resistance at VCM - 0.1, VCM and VCM + 0.1 V
* ----------------------------------------------------------------------

* both throws, one selected each
vdd   vdd   0     {vdd}
vss   vss   0     0
vcm   vcm   vss   1.25
vhi   hi    vss   {vdd}
xref  com1 a1 b1 vss hi  vcm vdd vss ttd_spdt
xdel  com2 a2 b2 hi  vss vcm vdd vss ttd_spdt

* 1 mV across each on throw
vc1   com1  vss   1.25
vc2   com2  vss   1.25
va1   a1    com1  1m
vb2   b2    com2  1m

.control
set num_threads=1
dc vc1 1.15 1.35 0.1 vc2 1.15 1.35 0.1
let ron_ref = 1m/abs(i(va1))
let ron_del = 1m/abs(i(vb2))
let worst_ref = vecmax(ron_ref)
let worst_del = vecmax(ron_del)
let ref_centre = ron_ref[4]
echo "spdt_ron_ref_centre_ohm = $&ref_centre"
echo "spdt_ron_ref_max_ohm = $&worst_ref"
echo "spdt_ron_delay_max_ohm = $&worst_del"
.endc
.end
