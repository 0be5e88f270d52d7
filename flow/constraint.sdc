# ==============================================================================
# constraint.sdc       timing constraints of the calibration logic
# ==============================================================================

set period      16.0
set fb_period   12.8

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# fb_half is the oscillator divided by 64. Its period is taken at 5.0 GHz, the
# top of the divider's range, where the band search may still run it.

create_clock -name clk_logic -period $period    [get_ports clk]
create_clock -name fb_half   -period $fb_period [get_ports fb_half]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# Both clocks come from sky130_fd_sc_hd__dfxbp_1 flops in the analog part. The
# comparator latches are weaker than a buf_1, so buf_1 stands in for every
# data input. An output load is the gate width it switches over the four
# cores at 1.8 fF a micron, with the wire to the cores.

set_driving_cell -lib_cell sky130_fd_sc_hd__dfxbp_1 -pin Q [get_ports {clk fb_half}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1   -pin X [all_inputs -no_clocks]

set_load 0.80  [get_ports {band[3]}]
set_load 0.40  [get_ports {band[2]}]
set_load 0.20  [get_ports {band[1]}]
set_load 0.10  [get_ports {band[0]}]
set_load 0.20  [get_ports {amp[3]}]
set_load 0.10  [get_ports {amp[2]}]
set_load 0.05  [get_ports {amp[1]}]
set_load 0.03  [get_ports {amp[0]}]
set_load 0.10  [get_ports {core_en[*]}]
set_load 0.02  [get_ports {cp_en vctl_preset}]
set_load 0.01  [get_ports {reg_rdata[*] locked lock_lost band_fail amp_fail mode_fail}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Every -min is zero, the earliest that a source clocked by clk_logic can
# change, so every hold check is taken at its worst.

set comparators [get_ports {amp_ok vctl_lo vctl_hi}]
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set async_inputs [get_ports {rst_n mode_rot mode_odd}]

# clocked comparators resolve within 2.3 ns of the rising edge, then latch
set_input_delay -clock clk_logic -max [expr {0.25 * $period}] $comparators
# register port written by a host flop on clk_logic through a long wire
set_input_delay -clock clk_logic -max [expr {0.40 * $period}] $host_inputs
# asynchronous to clk_logic and read only through two-flop synchronisers
set_input_delay -clock clk_logic -max [expr {0.50 * $period}] $async_inputs

set_input_delay -clock clk_logic -min 0 [concat $comparators $host_inputs $async_inputs]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set switch_outputs [get_ports {band[*] amp[*] core_en[*] cp_en vctl_preset}]
set host_outputs   [get_ports {reg_rdata[*] locked lock_lost band_fail amp_fail mode_fail}]

# codes settle at the four cores' switches within a quarter period of wiring
set_output_delay -clock clk_logic -max [expr {0.25 * $period}] $switch_outputs
# status read by a host flop on clk_logic through a long wire
set_output_delay -clock clk_logic -max [expr {0.40 * $period}] $host_outputs

set_output_delay -clock clk_logic -min 0 [concat $switch_outputs $host_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# Asynchronous inputs have no hold relation with clk_logic, and the first flop
# of each synchroniser takes the risk of a close edge.
set_false_path -hold -from $async_inputs

# The Gray counts in the fb_half domain must reach the synchroniser within one
# fb_half period, so that each sample sees at most one bit in motion.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_half] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks clk_logic]

# rst_n clears the Gray counters directly, and only differences of their counts
# are used, so a release close to an fb_half edge costs no count.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_logic] -to [get_clocks fb_half]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks fb_half]
