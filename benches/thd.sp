* channel distortion at code 15
* ----------------------------------------------------------------------
* thd.sp   THD at 200 mVpp differential, 5 MHz, code 15
* ----------------------------------------------------------------------
* Deck of the thd command bench, which adds the sign-off header, the
* netlist and the calibrated bias code of the corner (bias_code).
.param delay_code = 15
.include $ROOT/benches/channel_core.inc

* tone source
vsp   sp    0     sin(1.2 0.05 5meg)
vsn   sn    0     sin(1.2 -0.05 5meg)

* ten settled periods after 1.2 us
.control
set num_threads=1
* KLU halves the operating-point time against the default SPARSE (not for .noise)
option klu
set filetype=ascii
tran 0.5n 3.2u 0 0.5n
write thd.raw v(outp) v(outn)
.endc
.end
