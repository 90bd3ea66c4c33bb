latch input offset as delay at the 8-unit stage output
* ----------------------------------------------------------------------
* latch.sp   latch offset from a slow differential ramp
* ----------------------------------------------------------------------
* Tight tolerances are needed, at reltol 1e-3 the 0.1 mV decision moved by mV.
.option reltol=1e-4 method=gear

* supply and clock
vdd   vdd  0    {vdd}
vck   ck   0    pulse(0 {vdd} 99.5n 1n 1n 99n 200n)
xck   ck   clk  clkb vdd 0 ttd_digif

* inputs, -6 mV to +6 mV in 120 cycles, 0.1 mV a cycle
vsp   sp   0    pwl(0 1.247 24u 1.253)
vsn   sn   0    pwl(0 1.253 24u 1.247)
rsp   sp   inp  1k
rsn   sn   inn  1k

* device under test
xdut  inp  inn  clk q qb vdd 0 ttd_latch
cq    q    0    5f
cqb   qb   0    5f

.control
set num_threads=1
save v(q) v(sp) v(sn)
tran 1n 24u

* q rises on the first edge after the ramp crosses the offset
let vdiff = v(sp) - v(sn)
let vflip = 1
meas tran vflip find vdiff when v(q)=0.9 rise=1 td=300n

* threshold taken half a step below the flipping edge
* slope at the stage output zero crossing: 100 mV x 2 pi x 5 MHz = 3.14 mV/ns
if abs(vflip) lt 0.1
  let offset = vflip - 0.05m
  let delay = abs(offset) / 3.14e-3
  echo offset_delay_ns = $&delay
end
.endc
.end
