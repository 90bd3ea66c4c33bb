* channel output noise at code 15
* ----------------------------------------------------------------------
* noise.sp   output noise over 1 to 10 MHz, code 15
* ----------------------------------------------------------------------
.include $ROOT/cells/ttd_stage8.spice
.include $ROOT/cells/ttd_stage4.spice
.include $ROOT/cells/ttd_stage2.spice
.include $ROOT/cells/ttd_stage1.spice
.include $ROOT/cells/ttd_channel.spice
.options sparse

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
vbb5  bb5   vss   0
vbb4  bb4   vss   0
vbb3  bb3   vss   0
vbb2  bb2   vss   0
vbb1  bb1   vss   0
vbb0  bb0   vss   0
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
.include $ROOT/benches/bias_search.inc

* code 15
alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = $vs
op
noise v(outp,outn) vsp dec 40 1e5 1e8
setplot previous
write noise.raw onoise_spectrum
.endc
.end
