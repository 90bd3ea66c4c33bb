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

* At ten points a decade the phase of code 15 turns by at most 76 degrees a
* point up to 5 MHz, which is all that this bench reads; above 6 MHz the steps
* near 180 degrees, so its unwrapped phase there means nothing. The channel
* bench sweeps at 30 points a decade for the group delay up to 7.5 MHz.
.control
set num_threads=1
* KLU halves the operating-point time against the default SPARSE (not for .noise)
option klu
set filetype=ascii
set appendwrite
set points = 10
let supply = @vdd[dc]
set supply = "$&supply"

* codes 0 to 15, one plot each
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = $supply * (floor($code / 8) - 2 * floor($code / 16))
  alter vc3 dc = $&bit
  let bit = $supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vc2 dc = $&bit
  let bit = $supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vc1 dc = $&bit
  let bit = $supply * ($code - 2 * floor($code / 2))
  alter vc0 dc = $&bit
  ac dec $points 1e5 2e7
  write sweep.raw v(sp) v(sn) v(outp) v(outn)
  destroy all
end
.endc
.end
