# ----------------------------------------------------------------------
# ttd_cal.sdc   constraints of the calibration logic (sky130hd, ns, pF)
# ----------------------------------------------------------------------
# Read by the stock flow before and after the clock tree (flow/post_cts.tcl
# sets ::clock_tree_built) and by flow/report.tcl on the routed block.
source /opt/signoff/sdc.tcl

set period 200.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# lclk = clk & clock_enable clocks the StrongARM latch outside the block: a
# forwarded clock on its output port, combinational from clk, so that its
# latency is timed (the latch's decision counts from it) and the tree builder
# finds no register to balance behind the gate. No register in the block is
# clocked by lclk, so OpenSTA infers no clock-gating check on the AND gate.
create_generated_clock -name lclk -source [get_ports clk] -combinational [get_ports lclk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a small buffer, loaded by the DAC switches and the latch
set inputs  [get_ports {rst_n code_in[*]}]
set outputs [get_ports {code_out[*] bias_code[*] swap cal_done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n dec code_in[*]}]
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]

# budgets from the mean clock arrival at the registers (the clock port
# before the tree): the reset and the codes come from the channel's control,
# the outputs feed the DAC and the switches
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 20.0 $inputs
set_input_delay  {*}$outside -min 1.0  $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs

# the latch's decision counts from the forwarded clock's pin, whose rising
# edge fires it; the falling edge of clk samples it half a period later.
# lclk itself is a clock and has no output delay.
set_input_delay -clock lclk -max 20.0 [get_ports dec]
set_input_delay -clock lclk -min 1.0  [get_ports dec]
