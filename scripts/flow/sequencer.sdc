# CLOCK
# The flow repairs both of its corners at 100 MHz, the tighter period. The timing script gives
# each corner its own period.
if { [info exists ::env(SEQUENCER_PERIOD_NS)] } {
  set period $::env(SEQUENCER_PERIOD_NS)
} else {
  set period 10.0
}
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.2 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The core's registers launch every input on the rising edge of clk and spend up to half the
# period on their own logic. The minimum is a kit dfxtp_1 clock-to-Q at ff_n40C_1v95 (0.17 ns),
# used at every corner.
set inputs [get_ports {rst_n cen wen assist a[*] d[*]}]
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0.17 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $inputs

# LOADS
set_load 0.067 [get_ports pre_b]
set_load 0.158 [get_ports we]
set_load 0.040 [get_ports wlen]
set_load 0.114 [get_ports boost]
set_load 0.015 [get_ports rden]
set_load 0.015 [get_ports {al[*]}]
set_load 0.011 [get_ports {dl[*]}]

# RESET
# Removal is not checked. The clock gates latch en_a and en_w, which carry rst_n, at the edge that
# releases it, so no gated edge reaches a register until the next rising edge of clk. Recovery
# against that edge is still checked.
set_false_path -hold -from [get_ports rst_n] -to [all_registers -edge_triggered -async_pins]

# SELF-TIMED CONTROLS
# pre_b, we, wlen, boost and rden are clk itself, shaped by the delay chain and the control gates,
# so they carry no output delay. Their edges are timed against each other in transistor runs.
#
# wr_q and bo_q are clocked by gclk_a and gate later taps of the same access. Each must settle before
# the tap that opens its gate, in the same cycle (data checks are zero-cycle).
set_data_check -rise_from [get_pins u_rden/B] -to [get_pins u_rden/A_N] -setup 0.0
set_data_check -rise_from [get_pins u_we/A1] -to [get_pins u_we/A2] -setup 0.0
set_data_check -fall_from [get_pins u_wlen/A2] -to [get_pins u_wlen/A1] -setup 0.0
set_data_check -rise_from [get_pins u_boost/B] -to [get_pins u_boost/A] -setup 0.0

# al and dl must be settled at the ports when wlen rises. wlen opens when g1 reaches the wordline
# gate: ga is high a cell earlier, wr_q settles while g1 is low, and g3_n only rises after g1 has
# fallen. The other arcs to wlen are cut so that STA takes the opening edge from g1 alone. No other
# check uses them, and wr_q at the gate has its own check above. The rest of the race, through the
# predecoder against the row gate, is the decoder's own.
foreach pin {A1 A2 C1} {
  set_disable_timing -from $pin -to Y [get_cells u_wlen]
}
foreach port [get_ports {al[*] dl[*]}] {
  set_data_check -rise_from [get_ports wlen] -to $port -setup 0.0
}
