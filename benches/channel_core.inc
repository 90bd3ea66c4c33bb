* ----------------------------------------------------------------------
* channel_core.inc   channel core with static logic-side pins
* ----------------------------------------------------------------------
* The including deck defines bias_code and delay_code and the tone sources
* vsp and vsn. The delay-code sources can be altered in a control block.
.include $ROOT/cells/ttd_stage4.spice
.include $ROOT/cells/ttd_stage2.spice
.include $ROOT/cells/ttd_stage1.spice
.include $ROOT/cells/ttd_channel.spice

* supply and source resistance, 1 kOhm a side
vdd   vdd   0     {vdd}
vss   vss   0     0
rsp   sp    inp   1k
rsn   sn    inn   1k

* core and sampling capacitors
xcore inp inn outp outn cal_done vc3n vc2n vc1n vc0n bb5 bb4 bb3 bb2 bb1 bb0 swapl lclkl donel decl vdd vss ttd_core
xclp  outp  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln  outn  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* bias code bits
vbb5  bb5   vss   {vdd*(floor(bias_code/32) - 2*floor(bias_code/64))}
vbb4  bb4   vss   {vdd*(floor(bias_code/16) - 2*floor(bias_code/32))}
vbb3  bb3   vss   {vdd*(floor(bias_code/8) - 2*floor(bias_code/16))}
vbb2  bb2   vss   {vdd*(floor(bias_code/4) - 2*floor(bias_code/8))}
vbb1  bb1   vss   {vdd*(floor(bias_code/2) - 2*floor(bias_code/4))}
vbb0  bb0   vss   {vdd*(floor(bias_code/1) - 2*floor(bias_code/2))}

* delay code bits
vc3   vc3n  vss   {vdd*(floor(delay_code/8) - 2*floor(delay_code/16))}
vc2   vc2n  vss   {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vc1   vc1n  vss   {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vc0   vc0n  vss   {vdd*(floor(delay_code/1) - 2*floor(delay_code/2))}

* calibration pins idle
vsw   swapl vss   0
vlk   lclkl vss   0
vdn   donel vss   0
