* section output offset with the input shorted
* ----------------------------------------------------------------------
* section_offset.sp   DC output offset of one section, input shorted
* ----------------------------------------------------------------------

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

* input shorted to vcm, loaded by a section
eip   dinp  vss   vcm   vss   1
vsh   dinp  dinn  0
xdut  dinp  dinn  op    on    vcm vtune vdd vss ttd_ap
xb    op    on    bp    bn    vcm vtune vdd vss ttd_ap
iprobe op   on    dc 0

.control
set num_threads=1
set pfet = msky130_fd_pr__pfet_01v8
op
let offset = v(op) - v(on)
* drain currents, fingers summed
let qa = @m.xdut.xqa_0.{$pfet}[id] + @m.xdut.xqa_1.{$pfet}[id] + @m.xdut.xqa_2.{$pfet}[id] + @m.xdut.xqa_3.{$pfet}[id] + @m.xdut.xqa_4.{$pfet}[id] + @m.xdut.xqa_5.{$pfet}[id] + @m.xdut.xqa_6.{$pfet}[id] + @m.xdut.xqa_7.{$pfet}[id] + @m.xdut.xqa_8.{$pfet}[id] + @m.xdut.xqa_9.{$pfet}[id]
let qb = @m.xdut.xqb_0.{$pfet}[id] + @m.xdut.xqb_1.{$pfet}[id] + @m.xdut.xqb_2.{$pfet}[id] + @m.xdut.xqb_3.{$pfet}[id] + @m.xdut.xqb_4.{$pfet}[id] + @m.xdut.xqb_5.{$pfet}[id] + @m.xdut.xqb_6.{$pfet}[id] + @m.xdut.xqb_7.{$pfet}[id] + @m.xdut.xqb_8.{$pfet}[id] + @m.xdut.xqb_9.{$pfet}[id]
let k1a = @m.xdut.xk1a_0.{$pfet}[id] + @m.xdut.xk1a_1.{$pfet}[id] + @m.xdut.xk1a_2.{$pfet}[id] + @m.xdut.xk1a_3.{$pfet}[id]
let k1b = @m.xdut.xk1b_0.{$pfet}[id] + @m.xdut.xk1b_1.{$pfet}[id] + @m.xdut.xk1b_2.{$pfet}[id] + @m.xdut.xk1b_3.{$pfet}[id]
let k2a = @m.xdut.xk2a_0.{$pfet}[id] + @m.xdut.xk2a_1.{$pfet}[id] + @m.xdut.xk2a_2.{$pfet}[id] + @m.xdut.xk2a_3.{$pfet}[id]
let k2b = @m.xdut.xk2b_0.{$pfet}[id] + @m.xdut.xk2b_1.{$pfet}[id] + @m.xdut.xk2b_2.{$pfet}[id] + @m.xdut.xk2b_3.{$pfet}[id]
let top = qa - qb
let trim = k1b + k2a - k1a - k2b
set offset_v = "$&offset"
set load_top = "$&top"
set load_trim = "$&trim"

* output resistance from a 100 nA differential step
alter iprobe dc = 100n
op
let resistance = abs(v(op) - v(on) - $offset_v)/100n
let load_offset = 1e3*($load_top + $load_trim)*resistance/2
let offset_mv = 1e3*$offset_v
echo "section_offset_mv = $&offset_mv"
echo "section_load_offset_mv = $&load_offset"
let kilohm = resistance/1e3
echo "section_output_resistance_kohm = $&kilohm"
.endc
.end
