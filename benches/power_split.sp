* channel supply current by block at the calibrated code
* ----------------------------------------------------------------------
* power_split.sp   supply current of each block, operating point
* ----------------------------------------------------------------------
* Deck of the power_split command bench, which adds the sign-off header,
* the netlist and the calibrated bias code of the corner (bias_code).
.param delay_code = 15
.include $ROOT/benches/channel_core.inc
.option savecurrents

* tone source at its common mode
vsp   sp    0     dc 1.2
vsn   sn    0     dc 1.2

* An operating point leaves the latch's set-reset pair metastable, drawing
* crowbar current in it and in the boundary inverter behind it, where the
* circuit holds a decision. The hint puts it in one of its two states.
.nodeset v(xcore.q)=0 v(xcore.qb)=1.8

* The expanded listing names the nets of every device, so the reader can
* tell which terminals hang on the supply.
.control
set num_threads=1
set filetype=ascii
listing e > listing.txt
op
write op.raw all
.endc
.end
