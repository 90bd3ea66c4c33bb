* unit section gain and delay at the design code
* ----------------------------------------------------------------------
* section.sp   gain and delay of one section between two others
* ----------------------------------------------------------------------

* supply, reference and DAC at code 24
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
cw_vtune vtune vss 6p
vb5   b5    vss   0
vb4   b4    vss   {vdd}
vb3   b3    vss   {vdd}
vb2   b2    vss   0
vb1   b1    vss   0
vb0   b0    vss   0

* driven from a section, loaded by a section
vip   ip    vss   dc 1.25 ac 0.5
vin   in    vss   dc 1.25 ac -0.5
xa    ip  in  ap  an  vcm vtune vdd vss ttd_ap
xdut  ap  an  op  on  vcm vtune vdd vss ttd_ap
xb    op  on  bp  bn  vcm vtune vdd vss ttd_ap

.control
set num_threads=1
op
let output_cm = (v(op) + v(on))/2
let vtune_v = v(vtune)
echo "section_cm_v = $&output_cm"
echo "section_vtune_v = $&vtune_v"
ac lin 5 1k 2k
let gain = db((v(op) - v(on))/(v(ap) - v(an)))
let gain_dc = gain[0]
echo "section_gain_dc_db = $&gain_dc"
ac lin 3 4.99meg 5.01meg
let h = (v(op) - v(on))/(v(ap) - v(an))
let phase = cph(h)
let gain5 = db(h[1])
let delay5 = -phase[1]/(2*pi*5e6)*1e9
let group5 = -(phase[2] - phase[0])/(2*pi*0.02e6)*1e9
echo "section_gain_5mhz_db = $&gain5"
echo "section_delay_ns = $&delay5"
echo "section_group_delay_ns = $&group5"
.endc
.end
