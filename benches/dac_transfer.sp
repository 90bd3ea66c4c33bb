* dac transfer over the 64 bias codes
* ----------------------------------------------------------------------
* dac_transfer.sp   tail replica current at every bias code
* ----------------------------------------------------------------------

* supply, reference and dac
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
vb5   b5    vss   0
vb4   b4    vss   0
vb3   b3    vss   0
vb2   b2    vss   0
vb1   b1    vss   0
vb0   b0    vss   0

* operating-point hints, mid-range for every code of the sweep
.nodeset v(vtune)=0.78 v(iref)={vdd - 1.3}
.nodeset v(xbias.ncore)={vdd - 0.8} v(xbias.pcore)={vdd - 1.28} v(xbias.pleg)={vdd - 1.15}

* one 2/1 section tail, drain near a tail's at VCM
vtail tail  vss   0.5
xtail tail  vtune vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
let supply = @vdd[dc]
set supply = "$&supply"
echo "* code tail_a vtune_v" > dac_transfer.txt

* codes 0 to 63, one operating point each
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit = $supply * (floor($code / 32) - 2 * floor($code / 64))
  alter vb5 dc = $&bit
  let bit = $supply * (floor($code / 16) - 2 * floor($code / 32))
  alter vb4 dc = $&bit
  let bit = $supply * (floor($code / 8) - 2 * floor($code / 16))
  alter vb3 dc = $&bit
  let bit = $supply * (floor($code / 4) - 2 * floor($code / 8))
  alter vb2 dc = $&bit
  let bit = $supply * (floor($code / 2) - 2 * floor($code / 4))
  alter vb1 dc = $&bit
  let bit = $supply * ($code - 2 * floor($code / 2))
  alter vb0 dc = $&bit
  op
  let tail_a = -i(vtail)
  let vtune_v = v(vtune)
  echo "$code $&tail_a $&vtune_v" >> dac_transfer.txt
  destroy all
end
.endc
.end
