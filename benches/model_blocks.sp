* channel blocks for the model's parameters
* ----------------------------------------------------------------------
* model_blocks.sp   a section, B0, B1 and the followers, as in the channel
* ----------------------------------------------------------------------
* Deck of the model command bench, which adds the sign-off header, the
* netlist and the calibrated bias code of the corner (bias_code), and writes
* model_wiring.inc, the drawn stage's wiring of one inner section on xdut, and
* model_nodeset.inc, this deck's operating point (subcircuit nodes) from a run of its netlist
* alone: without it every one of the eleven analyses falls back to gmin
* stepping (4 s each at ff_1v9_85c), with it none does (0.2 s).
.include $ROOT/cells/ttd_stage1.spice
.options sparse

* supply, reference and DAC at the bias code
vdd   vdd   0     {vdd}
vss   vss   0     0
xbias iref vbias vcm vdd vss ttd_bias
xdac  b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac
cw_vtune vtune vss 50f   $ wire estimate, as in the channel core
vb5   b5    vss   {vdd*(floor(bias_code/32) - 2*floor(bias_code/64))}
vb4   b4    vss   {vdd*(floor(bias_code/16) - 2*floor(bias_code/32))}
vb3   b3    vss   {vdd*(floor(bias_code/8) - 2*floor(bias_code/16))}
vb2   b2    vss   {vdd*(floor(bias_code/4) - 2*floor(bias_code/8))}
vb1   b1    vss   {vdd*(floor(bias_code/2) - 2*floor(bias_code/4))}
vb0   b0    vss   {vdd*(floor(bias_code/1) - 2*floor(bias_code/2))}

* ---------------------------------------------------------------- section
* One section between a driving and a loading section, as in benches/section.sp,
* with the wiring of an inner section of the drawn stage. The tone sits on vcm:
* 1 V differential for .ac, the line's 100 mVpp differential in transient.
eic   ic    vss   vcm   vss   1
vip   ip    ic    dc 0  ac 0.5   sin(0 0.025 5meg 0 0 0)
ein   in    ic    ip    ic    -1
xa    ip    in    dinp  dinn  vcm vtune vdd vss ttd_ap
xdut  dinp  dinn  op    on    vcm vtune vdd vss ttd_ap
xb    op    on    bp    bn    vcm vtune vdd vss ttd_ap
.include model_wiring.inc

* ---------------------------------------------------------------- buffers and followers
* From 1 kOhm a side at 200 mVpp differential: B0, a 1-unit stage on its
* delay path, B1, another such stage, and the followers into 2 pF a side.
vsc   sc    vss   1.2
vsp   sp    sc    dc 0  ac 0.5   sin(0 0.05 5meg 0 0 0)
esn   sn    sc    sp    sc    -1
rsp   sp    inp   1k
rsn   sn    inn   1k
xb0   inp   inn   l0p   l0n   vss vcm vbias vdd vss ttd_buf g=0.5
xs1a  l0p   l0n   l1p   l1n   vdd vcm vtune vdd vss ttd_stage1
xb1   l1p   l1n   l2p   l2n   vss vcm vbias vdd vss ttd_buf g=1
xs1b  l2p   l2n   l3p   l3n   vdd vcm vtune vdd vss ttd_stage1
xsf   l3p   l3n   outp  outn  vbias vdd vss ttd_sf
xclp  outp  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcln  outn  vss   sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* operating-point hints, as in benches/channel_core.inc
.nodeset v(vcm)=1.25 v(dinp)=1.25 v(dinn)=1.25 v(op)=1.25 v(on)=1.25 v(bp)=1.25 v(bn)=1.25
.nodeset v(l0p)=1.25 v(l0n)=1.25 v(l1p)=1.25 v(l1n)=1.25 v(l2p)=1.25 v(l2n)=1.25 v(l3p)=1.25 v(l3n)=1.25
.nodeset v(xb0.y)=1.02 v(xb1.y)=1.02
.include model_nodeset.inc

.control
set num_threads=1
set filetype=ascii
set appendwrite

* Each chain has its own ac source, so the other one is off in its sweep.
* KLU for ac and transient, SPARSE for noise
option klu
alter vsp acmag = 0
ac dec 40 1e5 1e8
write model_section_ac.raw v(dinp) v(dinn) v(op) v(on)
alter vsp acmag = 0.5
alter vip acmag = 0
ac dec 40 1e5 1e8
write model_chain_ac.raw v(inp) v(inn) v(l0p) v(l0n) v(l1p) v(l1n) v(l2p) v(l2n) v(l3p) v(l3n) v(outp) v(outn)
alter vip acmag = 0.5

* Output noise at each block's input and output, 1 to 10 MHz, one plot each
* in this order: section input and output, B0 input and output, B1 input and
* output, follower input and output.
option sparse
destroy all
noise v(dinp,dinn) vip dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(op,on) vip dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(inp,inn) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(l0p,l0n) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(l1p,l1n) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(l2p,l2n) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(l3p,l3n) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all
noise v(outp,outn) vsp dec 40 1e6 1e7
setplot noise1
write model_noise.raw onoise_spectrum
destroy all

* Third-order terms: one period after one, near the tolerances of
* benches/buffer_noise.sp (the default ones read HD3 about 2 dB low); a
* reltol of 1e-4 and a 0.25 ns step read every a3 within 0.02 % of 1e-5, 0.1 ns
* and four periods after two.
option klu reltol=1e-4 abstol=1e-14 vntol=1e-8
tran 0.25n 400n 0 0.25n
write model_tran.raw v(dinp) v(dinn) v(op) v(on) v(inp) v(inn) v(l0p) v(l0n) v(l1p) v(l1n) v(l2p) v(l2n) v(l3p) v(l3n) v(outp) v(outn)
.endc
.end
