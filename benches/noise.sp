* channel output noise at code 15
* ----------------------------------------------------------------------
* noise.sp   output noise over 1 to 10 MHz, code 15
* ----------------------------------------------------------------------
* Deck of the noise command bench, which adds the sign-off header, the
* netlist and the calibrated bias code of the corner (bias_code).
.param delay_code = 15
.include $ROOT/benches/channel_core.inc
.options sparse

* tone source
vsp   sp    0     dc 1.2 ac 0.5
vsn   sn    0     dc 1.2 ac -0.5

* The second run's band is exactly 1 to 10 MHz, so its integrated plot
* holds each device's share of the row. A summary interval longer than the
* sweep keeps the per-device totals without printing them, but leaves only
* one point of the spectrum, which is why the spectrum has a run of its own.
.control
set num_threads=1
set filetype=ascii
op
noise v(outp,outn) vsp dec 40 1e6 1e7
setplot noise1
write noise.raw onoise_spectrum
noise v(outp,outn) vsp dec 40 1e6 1e7 1000
setplot noise4
write noise_total.raw all
.endc
.end
