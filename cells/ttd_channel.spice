* ----------------------------------------------------------------------
* ttd_channel.spice   delay channel top level and its analog core
* ----------------------------------------------------------------------

* ======================================================================
* analog core, with the logic-side nets as pins
* ======================================================================
.subckt ttd_core inp inn outp outn cal_done
+ csel3 csel2 csel1 csel0 bias5 bias4 bias3 bias2 bias1 bias0
+ swap_l lclk_l done_l dec_l vdd vss

* reference and tuning
xbias  iref vbias vcm vdd vss ttd_bias
xdac   b5 b4 b3 b2 b1 b0 iref vtune vdd vss ttd_dac

* signal path
xb0    inp  inn  l0p  l0n  swap vcm vbias vdd vss ttd_buf g=0.5
xs8    l0p  l0n  l1p  l1n  sel3 vcm vtune vdd vss ttd_stage8
xb1    l1p  l1n  l2p  l2n  vss  vcm vbias vdd vss ttd_buf g=1
xs4    l2p  l2n  l3p  l3n  sel2 vcm vtune vdd vss ttd_stage4
xb2    l3p  l3n  l4p  l4n  vss  vcm vbias vdd vss ttd_buf g=1
xs2    l4p  l4n  l5p  l5n  sel1 vcm vtune vdd vss ttd_stage2
xb3    l5p  l5n  l6p  l6n  vss  vcm vbias vdd vss ttd_buf g=1
xs1    l6p  l6n  l7p  l7n  sel0 vcm vtune vdd vss ttd_stage1
xsf    l7p  l7n  outp outn vbias vdd vss ttd_sf

* calibration comparator on the 8-unit stage output
xlatch l1p  l1n  lclk q qb vdd vss ttd_latch

* logic boundary
xdc3   csel3  sel3     nc_c3  vdd vss ttd_digif
xdc2   csel2  sel2     nc_c2  vdd vss ttd_digif
xdc1   csel1  sel1     nc_c1  vdd vss ttd_digif
xdc0   csel0  sel0     nc_c0  vdd vss ttd_digif
xdb5   bias5  b5       nc_b5  vdd vss ttd_digif
xdb4   bias4  b4       nc_b4  vdd vss ttd_digif
xdb3   bias3  b3       nc_b3  vdd vss ttd_digif
xdb2   bias2  b2       nc_b2  vdd vss ttd_digif
xdb1   bias1  b1       nc_b1  vdd vss ttd_digif
xdb0   bias0  b0       nc_b0  vdd vss ttd_digif
xdsw   swap_l swap     nc_sw  vdd vss ttd_digif
xdck   lclk_l lclk     nc_ck  vdd vss ttd_digif
xddn   done_l cal_done nc_dn  vdd vss ttd_digif
xdq    q      dec_l    nc_q   vdd vss ttd_digif

* wire loads
cw_l1p  l1p  vss 20f   $ wire estimate, stage 8 output runs to the latch
cw_l1n  l1n  vss 20f   $ wire estimate
cw_vtune vtune vss 50f   $ wire estimate, vtune spans every section
cw_vbias vbias vss 30f   $ wire estimate
cw_vcm  vcm  vss 50f   $ wire estimate
.ends ttd_core

* ======================================================================
* top level: analog core and the calibration logic
* ======================================================================
* The logic runs in Icarus through d_cosim. The deck defines the model
* ttd_cal_model with the path of the compiled wrapper, because the path
* depends on where the project sits.
.subckt ttd_channel inp inn outp outn code3 code2 code1 code0 clk rst_n cal_done vdd vss

xcore  inp inn outp outn cal_done csel3 csel2 csel1 csel0 bias5 bias4 bias3 bias2 bias1 bias0
+      swap_l lclk_l done_l dec_l vdd vss ttd_core

* pins and latch decision into the logic
aadc   [rst_n clk dec_l code3 code2 code1 code0] [rst_d clk_d dec_d ci3_d ci2_d ci1_d ci0_d] ttd_adc
acal   [rst_d clk_d dec_d ci3_d ci2_d ci1_d ci0_d]
+      [done_d lclk_d swap_d b5_d b4_d b3_d b2_d b1_d b0_d co3_d co2_d co1_d co0_d] ttd_cal_model
adac   [done_d lclk_d swap_d b5_d b4_d b3_d b2_d b1_d b0_d co3_d co2_d co1_d co0_d]
+      [done_l lclk_l swap_l bias5 bias4 bias3 bias2 bias1 bias0 csel3 csel2 csel1 csel0] ttd_dac_bridge

* bridges with explicit delays, because XSPICE defaults to 1 ns
.model ttd_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model ttd_dac_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+                                t_rise=200p t_fall=200p)
.ends ttd_channel
