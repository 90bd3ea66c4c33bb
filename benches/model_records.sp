* model records: every code, THD against level, output noise
* ----------------------------------------------------------------------
* model_records.sp   the Verilog-A channel's long records at one corner
* ----------------------------------------------------------------------
* Deck of scripts/model_records.py, which puts the corner's model_params.inc
* (from the model bench's run folder) beside it and names the project as $ROOT.
.include model_params.inc
.include $ROOT/models/ttd_channel_model.spice

* ---------------------------------------------------------------- ac and noise
* one tone, 1 V differential, on 1.2 V; 1 kOhm a side into each of the 16 codes
vsc   sc    0     1.2
vsp   sp    sc    dc 0  ac 0.5
esn   sn    sc    sp    sc    -1
rp0   sp    a0p   1k
rn0   sn    a0n   1k
rp1   sp    a1p   1k
rn1   sn    a1n   1k
rp2   sp    a2p   1k
rn2   sn    a2n   1k
rp3   sp    a3p   1k
rn3   sn    a3n   1k
rp4   sp    a4p   1k
rn4   sn    a4n   1k
rp5   sp    a5p   1k
rn5   sn    a5n   1k
rp6   sp    a6p   1k
rn6   sn    a6n   1k
rp7   sp    a7p   1k
rn7   sn    a7n   1k
rp8   sp    a8p   1k
rn8   sn    a8n   1k
rp9   sp    a9p   1k
rn9   sn    a9n   1k
rp10  sp    a10p  1k
rn10  sn    a10n  1k
rp11  sp    a11p  1k
rn11  sn    a11n  1k
rp12  sp    a12p  1k
rn12  sn    a12n  1k
rp13  sp    a13p  1k
rn13  sn    a13n  1k
rp14  sp    a14p  1k
rn14  sn    a14n  1k
rp15  sp    a15p  1k
rn15  sn    a15n  1k
xa0   a0p   a0n   o0p   o0n   ttd_channel_model code=0
xa1   a1p   a1n   o1p   o1n   ttd_channel_model code=1
xa2   a2p   a2n   o2p   o2n   ttd_channel_model code=2
xa3   a3p   a3n   o3p   o3n   ttd_channel_model code=3
xa4   a4p   a4n   o4p   o4n   ttd_channel_model code=4
xa5   a5p   a5n   o5p   o5n   ttd_channel_model code=5
xa6   a6p   a6n   o6p   o6n   ttd_channel_model code=6
xa7   a7p   a7n   o7p   o7n   ttd_channel_model code=7
xa8   a8p   a8n   o8p   o8n   ttd_channel_model code=8
xa9   a9p   a9n   o9p   o9n   ttd_channel_model code=9
xa10  a10p  a10n  o10p  o10n  ttd_channel_model code=10
xa11  a11p  a11n  o11p  o11n  ttd_channel_model code=11
xa12  a12p  a12n  o12p  o12n  ttd_channel_model code=12
xa13  a13p  a13n  o13p  o13n  ttd_channel_model code=13
xa14  a14p  a14n  o14p  o14n  ttd_channel_model code=14
xa15  a15p  a15n  o15p  o15n  ttd_channel_model code=15

* ---------------------------------------------------------------- THD
* 5 MHz at 20 to 400 mVpp differential on 1.2 V (a side carries a quarter of
* the level as its amplitude), 1 kOhm a side, at codes 0, 8 and 15
vtp20   tp20   0     sin(1.2 0.005 5meg)
vtn20   tn20   0     sin(1.2 -0.005 5meg)
vtp50   tp50   0     sin(1.2 0.0125 5meg)
vtn50   tn50   0     sin(1.2 -0.0125 5meg)
vtp100  tp100  0     sin(1.2 0.025 5meg)
vtn100  tn100  0     sin(1.2 -0.025 5meg)
vtp150  tp150  0     sin(1.2 0.0375 5meg)
vtn150  tn150  0     sin(1.2 -0.0375 5meg)
vtp200  tp200  0     sin(1.2 0.05 5meg)
vtn200  tn200  0     sin(1.2 -0.05 5meg)
vtp250  tp250  0     sin(1.2 0.0625 5meg)
vtn250  tn250  0     sin(1.2 -0.0625 5meg)
vtp300  tp300  0     sin(1.2 0.075 5meg)
vtn300  tn300  0     sin(1.2 -0.075 5meg)
vtp400  tp400  0     sin(1.2 0.1 5meg)
vtn400  tn400  0     sin(1.2 -0.1 5meg)
rtp0_20    tp20   t0_20p   1k
rtn0_20    tn20   t0_20n   1k
rtp0_50    tp50   t0_50p   1k
rtn0_50    tn50   t0_50n   1k
rtp0_100   tp100  t0_100p  1k
rtn0_100   tn100  t0_100n  1k
rtp0_150   tp150  t0_150p  1k
rtn0_150   tn150  t0_150n  1k
rtp0_200   tp200  t0_200p  1k
rtn0_200   tn200  t0_200n  1k
rtp0_250   tp250  t0_250p  1k
rtn0_250   tn250  t0_250n  1k
rtp0_300   tp300  t0_300p  1k
rtn0_300   tn300  t0_300n  1k
rtp0_400   tp400  t0_400p  1k
rtn0_400   tn400  t0_400n  1k
rtp8_20    tp20   t8_20p   1k
rtn8_20    tn20   t8_20n   1k
rtp8_50    tp50   t8_50p   1k
rtn8_50    tn50   t8_50n   1k
rtp8_100   tp100  t8_100p  1k
rtn8_100   tn100  t8_100n  1k
rtp8_150   tp150  t8_150p  1k
rtn8_150   tn150  t8_150n  1k
rtp8_200   tp200  t8_200p  1k
rtn8_200   tn200  t8_200n  1k
rtp8_250   tp250  t8_250p  1k
rtn8_250   tn250  t8_250n  1k
rtp8_300   tp300  t8_300p  1k
rtn8_300   tn300  t8_300n  1k
rtp8_400   tp400  t8_400p  1k
rtn8_400   tn400  t8_400n  1k
rtp15_20   tp20   t15_20p  1k
rtn15_20   tn20   t15_20n  1k
rtp15_50   tp50   t15_50p  1k
rtn15_50   tn50   t15_50n  1k
rtp15_100  tp100  t15_100p 1k
rtn15_100  tn100  t15_100n 1k
rtp15_150  tp150  t15_150p 1k
rtn15_150  tn150  t15_150n 1k
rtp15_200  tp200  t15_200p 1k
rtn15_200  tn200  t15_200n 1k
rtp15_250  tp250  t15_250p 1k
rtn15_250  tn250  t15_250n 1k
rtp15_300  tp300  t15_300p 1k
rtn15_300  tn300  t15_300n 1k
rtp15_400  tp400  t15_400p 1k
rtn15_400  tn400  t15_400n 1k
xt0_20    t0_20p   t0_20n   h0_20p   h0_20n   ttd_channel_model code=0
xt0_50    t0_50p   t0_50n   h0_50p   h0_50n   ttd_channel_model code=0
xt0_100   t0_100p  t0_100n  h0_100p  h0_100n  ttd_channel_model code=0
xt0_150   t0_150p  t0_150n  h0_150p  h0_150n  ttd_channel_model code=0
xt0_200   t0_200p  t0_200n  h0_200p  h0_200n  ttd_channel_model code=0
xt0_250   t0_250p  t0_250n  h0_250p  h0_250n  ttd_channel_model code=0
xt0_300   t0_300p  t0_300n  h0_300p  h0_300n  ttd_channel_model code=0
xt0_400   t0_400p  t0_400n  h0_400p  h0_400n  ttd_channel_model code=0
xt8_20    t8_20p   t8_20n   h8_20p   h8_20n   ttd_channel_model code=8
xt8_50    t8_50p   t8_50n   h8_50p   h8_50n   ttd_channel_model code=8
xt8_100   t8_100p  t8_100n  h8_100p  h8_100n  ttd_channel_model code=8
xt8_150   t8_150p  t8_150n  h8_150p  h8_150n  ttd_channel_model code=8
xt8_200   t8_200p  t8_200n  h8_200p  h8_200n  ttd_channel_model code=8
xt8_250   t8_250p  t8_250n  h8_250p  h8_250n  ttd_channel_model code=8
xt8_300   t8_300p  t8_300n  h8_300p  h8_300n  ttd_channel_model code=8
xt8_400   t8_400p  t8_400n  h8_400p  h8_400n  ttd_channel_model code=8
xt15_20   t15_20p  t15_20n  h15_20p  h15_20n  ttd_channel_model code=15
xt15_50   t15_50p  t15_50n  h15_50p  h15_50n  ttd_channel_model code=15
xt15_100  t15_100p t15_100n h15_100p h15_100n ttd_channel_model code=15
xt15_150  t15_150p t15_150n h15_150p h15_150n ttd_channel_model code=15
xt15_200  t15_200p t15_200n h15_200p h15_200n ttd_channel_model code=15
xt15_250  t15_250p t15_250n h15_250p h15_250n ttd_channel_model code=15
xt15_300  t15_300p t15_300n h15_300p h15_300n ttd_channel_model code=15
xt15_400  t15_400p t15_400n h15_400p h15_400n ttd_channel_model code=15

.control
pre_osdi $ROOT/build/models/ttd_ap_model.osdi
pre_osdi $ROOT/build/models/ttd_buf_model.osdi
pre_osdi $ROOT/build/models/ttd_sf_model.osdi
set num_threads=1
set filetype=ascii
set appendwrite

* 40 points a decade over 0.5 to 20 MHz, for the group delay's derivative
ac dec 40 5e5 2e7
write model_records_ac.raw v(sp) v(sn) v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n) v(o7p) v(o7n) v(o8p) v(o8n) v(o9p) v(o9n) v(o10p) v(o10n) v(o11p) v(o11n) v(o12p) v(o12n) v(o13p) v(o13n) v(o14p) v(o14n) v(o15p) v(o15n)

* output noise of codes 0, 8 and 15, one plot each in that order
destroy all
noise v(o0p,o0n) vsp dec 40 5e5 2e7
setplot noise1
write model_records_noise.raw onoise_spectrum
destroy all
noise v(o8p,o8n) vsp dec 40 5e5 2e7
setplot noise1
write model_records_noise.raw onoise_spectrum
destroy all
noise v(o15p,o15n) vsp dec 40 5e5 2e7
setplot noise1
write model_records_noise.raw onoise_spectrum
destroy all

* ten periods from 1.2 us, as the transistors' THD bench reads them; tight
* tolerances keep the solver's own error under the 20 mVpp harmonics
option reltol=1e-6 abstol=1e-15 vntol=1e-9
tran 0.1n 3.2u 0 0.1n
write model_records_tran.raw v(h0_20p) v(h0_20n) v(h0_50p) v(h0_50n) v(h0_100p) v(h0_100n) v(h0_150p) v(h0_150n) v(h0_200p) v(h0_200n) v(h0_250p) v(h0_250n) v(h0_300p) v(h0_300n) v(h0_400p) v(h0_400n) v(h8_20p) v(h8_20n) v(h8_50p) v(h8_50n) v(h8_100p) v(h8_100n) v(h8_150p) v(h8_150n) v(h8_200p) v(h8_200n) v(h8_250p) v(h8_250n) v(h8_300p) v(h8_300n) v(h8_400p) v(h8_400n) v(h15_20p) v(h15_20n) v(h15_50p) v(h15_50n) v(h15_100p) v(h15_100n) v(h15_150p) v(h15_150n) v(h15_200p) v(h15_200n) v(h15_250p) v(h15_250n) v(h15_300p) v(h15_300n) v(h15_400p) v(h15_400n)
.endc
.end
