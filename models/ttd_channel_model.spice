* ----------------------------------------------------------------------
* ttd_channel_model.spice   the delay channel from its Verilog-A blocks
* ----------------------------------------------------------------------
* The including deck loads the compiled models (pre_osdi) and defines their
* parameter sets: ap_unit (ttd_ap_model), buf_b0 and buf_line (ttd_buf_model)
* and sf_pair (ttd_sf_model). The delay code selects each stage's path as in
* cells/ttd_channel.spice: bit 3 the 8-unit stage, bit 0 the 1-unit stage.

* path select of a stage: out = sel v(delay end) + (1 - sel) v(in), a side
.subckt ttd_select inp inn dp dn outp outn sel=0
edp   outp  xp    dp    0     {sel}
erp   xp    0     inp   0     {1 - sel}
edn   outn  xn    dn    0     {sel}
ern   xn    0     inn   0     {1 - sel}
.ends ttd_select

* stages: a plain reference path or n sections
.subckt ttd_stage8_model inp inn outp outn sel=0
n1    inp   inn   d1p   d1n   ap_unit
n2    d1p   d1n   d2p   d2n   ap_unit
n3    d2p   d2n   d3p   d3n   ap_unit
n4    d3p   d3n   d4p   d4n   ap_unit
n5    d4p   d4n   d5p   d5n   ap_unit
n6    d5p   d5n   d6p   d6n   ap_unit
n7    d6p   d6n   d7p   d7n   ap_unit
n8    d7p   d7n   d8p   d8n   ap_unit
xsel  inp   inn   d8p   d8n   outp  outn  ttd_select sel={sel}
.ends ttd_stage8_model

.subckt ttd_stage4_model inp inn outp outn sel=0
n1    inp   inn   d1p   d1n   ap_unit
n2    d1p   d1n   d2p   d2n   ap_unit
n3    d2p   d2n   d3p   d3n   ap_unit
n4    d3p   d3n   d4p   d4n   ap_unit
xsel  inp   inn   d4p   d4n   outp  outn  ttd_select sel={sel}
.ends ttd_stage4_model

.subckt ttd_stage2_model inp inn outp outn sel=0
n1    inp   inn   d1p   d1n   ap_unit
n2    d1p   d1n   d2p   d2n   ap_unit
xsel  inp   inn   d2p   d2n   outp  outn  ttd_select sel={sel}
.ends ttd_stage2_model

.subckt ttd_stage1_model inp inn outp outn sel=0
n1    inp   inn   d1p   d1n   ap_unit
xsel  inp   inn   d1p   d1n   outp  outn  ttd_select sel={sel}
.ends ttd_stage1_model

* the channel: B0, S8, B1, S4, B2, S2, B3, S1 and the followers into 2 pF a side
.subckt ttd_channel_model inp inn outp outn code=0
nb0   inp   inn   l0p   l0n   buf_b0
xs8   l0p   l0n   l1p   l1n   ttd_stage8_model sel={floor(code/8) - 2*floor(code/16)}
nb1   l1p   l1n   l2p   l2n   buf_line
xs4   l2p   l2n   l3p   l3n   ttd_stage4_model sel={floor(code/4) - 2*floor(code/8)}
nb2   l3p   l3n   l4p   l4n   buf_line
xs2   l4p   l4n   l5p   l5n   ttd_stage2_model sel={floor(code/2) - 2*floor(code/4)}
nb3   l5p   l5n   l6p   l6n   buf_line
xs1   l6p   l6n   l7p   l7n   ttd_stage1_model sel={code - 2*floor(code/2)}
nsf   l7p   l7n   outp  outn  sf_pair
clp   outp  0     2p
cln   outn  0     2p
.ends ttd_channel_model
