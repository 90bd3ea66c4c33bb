* channel code sweep with mismatch at the typical bias code
* ----------------------------------------------------------------------
* mismatch.sp   16-code delays at the typical calibrated code
* ----------------------------------------------------------------------
.include $ROOT/cells/ttd_stage8.spice
.include $ROOT/cells/ttd_stage4.spice
.include $ROOT/cells/ttd_stage2.spice
.include $ROOT/cells/ttd_stage1.spice
.include $ROOT/cells/ttd_channel.spice
.include $ROOT/benches/typical_code.spice

* supply and tone, 1 kOhm a side
vdd   vdd   0     {vdd}
vss   vss   0     0
vsp   sp    0     dc 1.2 ac 0.5
vsn   sn    0     dc 1.2 ac -0.5
rsp   sp    inp   1k
rsn   sn    inn   1k

* channel core, logic side held static
xcore inp inn outp outn cal_done vc3n vc2n vc1n vc0n bb5 bb4 bb3 bb2 bb1 bb0 swapl lclkl donel decl vdd vss ttd_core
xclp  outp  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln  outn  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
vbb5  bb5   vss   {vdd*(floor(typical_code/32) - 2*floor(typical_code/64))}
vbb4  bb4   vss   {vdd*(floor(typical_code/16) - 2*floor(typical_code/32))}
vbb3  bb3   vss   {vdd*(floor(typical_code/8) - 2*floor(typical_code/16))}
vbb2  bb2   vss   {vdd*(floor(typical_code/4) - 2*floor(typical_code/8))}
vbb1  bb1   vss   {vdd*(floor(typical_code/2) - 2*floor(typical_code/4))}
vbb0  bb0   vss   {vdd*(floor(typical_code/1) - 2*floor(typical_code/2))}
vc3   vc3n  vss   0
vc2   vc2n  vss   0
vc1   vc1n  vss   0
vc0   vc0n  vss   0
vsw   swapl vss   0
vlk   lclkl vss   0
vdn   donel vss   0

.control
set num_threads=1
set filetype=ascii
set appendwrite
op
let vsupply = v(vdd)
set vs = "$&vsupply"
destroy all

* codes 0 to 15
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 40 1e5 5e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all
.endc
.end
