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
let top = @m.xdut.xqa.{$pfet}[id] - @m.xdut.xqb.{$pfet}[id]
let trim = @m.xdut.xk1b.{$pfet}[id] + @m.xdut.xk2a.{$pfet}[id] - @m.xdut.xk1a.{$pfet}[id] - @m.xdut.xk2b.{$pfet}[id]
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
