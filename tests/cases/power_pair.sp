* two blocks on one supply for the supply-split reader
* ----------------------------------------------------------------------
* power_pair.sp   mirror and divider under a core instance
* ----------------------------------------------------------------------
.option savecurrents
.model nm nmos level=1 vto=0.5 kp=100u
.model pm pmos level=1 vto=-0.5 kp=40u

.subckt mirror out vdd vss
mref  ref  ref  vdd  vdd  pm w=10u l=1u
rref  ref  vss  20k
mout  out  ref  vdd  vdd  pm w=20u l=1u
.ends mirror

.subckt divider top vdd vss
rtop  vdd  top  10k
rbot  top  vss  10k
mfol  vdd  top  src  vss  nm w=4u l=1u
rsrc  src  vss  50k
.ends divider

.subckt core vdd vss
xbias out  vdd  vss  mirror
rload out  vss  5k
xb1   top  vdd  vss  divider
.ends core

vdd   vdd  0    1.8
xcore vdd  0    core

.control
set filetype=ascii
listing e > listing.txt
op
write op.raw all
.endc
.end
