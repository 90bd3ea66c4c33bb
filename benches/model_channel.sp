* channel model at codes 0 and 15
* ----------------------------------------------------------------------
* model_channel.sp   the Verilog-A channel: .ac at codes 0 and 15, .noise at 15
* ----------------------------------------------------------------------
* Deck of the model command bench, which writes model_params.inc (the
* corner's temperature and the fitted parameter sets of the blocks) and
* names the project as $ROOT.
.include model_params.inc
.include $ROOT/models/ttd_channel_model.spice

* one tone, 1 V differential, on 1.2 V; 1 kOhm a side into each channel
vsc   sc    0     1.2
vsp   sp    sc    dc 0  ac 0.5
esn   sn    sc    sp    sc    -1
rsp0  sp    i0p   1k
rsn0  sn    i0n   1k
rsp15 sp    i15p  1k
rsn15 sn    i15n  1k
x0    i0p   i0n   o0p   o0n   ttd_channel_model code=0
x15   i15p  i15n  o15p  o15n  ttd_channel_model code=15

.control
pre_osdi $ROOT/build/models/ttd_ap_model.osdi
pre_osdi $ROOT/build/models/ttd_buf_model.osdi
pre_osdi $ROOT/build/models/ttd_sf_model.osdi
set num_threads=1
set filetype=ascii
* the frequencies of the transistor channel's two-code sweep
ac dec 10 1e5 2e7
write model_ac.raw v(sp) v(sn) v(o0p) v(o0n) v(o15p) v(o15n)
destroy all
noise v(o15p,o15n) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
.endc
.end
