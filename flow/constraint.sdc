# ==============================================================================
# constraint.sdc    Clock and port constraints of orodic_ctrl
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
# CLK runs at 1.6 MHz (625 ns) in the product. The logic is closed at 20 MHz,
# 12.5 times faster, so that every path keeps a wide margin.
set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set inputs  [get_ports {rst_n pd cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------
# CMP settles within 40 % of the period after the clock edge that ends the
# strobe. The outputs drive analog switches inside the macro.
set_input_delay  -clock clk -max [expr {0.40 * $period}] [get_ports cmp]
set_input_delay  -clock clk -min 0.0                     [get_ports cmp]
set_input_delay  -clock clk -max [expr {0.20 * $period}] [get_ports {rst_n pd}]
set_input_delay  -clock clk -min 0.0                     [get_ports {rst_n pd}]
set_output_delay -clock clk -max [expr {0.20 * $period}] $outputs
set_output_delay -clock clk -min 0.0                     $outputs

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------
# PD and RST_N are asynchronous to CLK. Both set the power-down synchroniser at
# once, and its two stages time the release, so the ports' own recovery and
# removal arcs are false. The one register that RST_N clears directly (CODE)
# holds its cleared value while the synchroniser keeps ASLEEP high for two more
# clocks, so a late release cannot change it. Paths from the synchroniser's
# output to every other set and reset stay timed.
set_false_path -from [get_ports {rst_n pd}]
