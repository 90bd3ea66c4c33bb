* channel code sweep with mismatch at the typical bias code
* ----------------------------------------------------------------------
* mismatch.sp   16-code delays at the typical calibrated code
* ----------------------------------------------------------------------
.include $ROOT/benches/typical_code.spice
.param bias_code = typical_code
.param delay_code = 0
.include $ROOT/benches/channel_core.inc

* tone source
vsp   sp    0     dc 1.2 ac 0.5
vsn   sn    0     dc 1.2 ac -0.5

.control
set num_threads=1
* KLU halves the operating-point time against the default SPARSE (not for .noise)
option klu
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
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = 0
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = 0
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = 0
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = 0
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all

alter vc3 dc = $vs
alter vc2 dc = $vs
alter vc1 dc = $vs
alter vc0 dc = $vs
ac dec 30 1e5 2e7
write sweep.raw v(sp) v(sn) v(outp) v(outn)
destroy all
.endc
.end
