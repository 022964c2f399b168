# ==========================================================================
# trim_sar.sdc             Constraints of the trim search logic
# ==========================================================================

# Port budgets count from the mean clock arrival at the registers once the
# tree is built (at_mean_arrival).
source /opt/signoff/sdc.tcl

# ---- Clock ------------------------------------------------------------------

set period [expr {[info exists ::env(TRIM_CLOCK_PERIOD)] ? $::env(TRIM_CLOCK_PERIOD) : 200.0}]

# clk is high while the hold tracks.
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2.0}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Derate -----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Drive and load ---------------------------------------------------------

set outputs [get_ports {code[*] half trim zero strobe ready}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n sign}]
set_load 0.02 $outputs

# ---- Ports ------------------------------------------------------------------

set outside [at_mean_arrival clk]

# sign changes only after strobe has fired the comparator, and its latch
# then holds it for a whole clock. The decision is given half the period,
# and no credit is taken for its delay on hold.
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports sign]
set_input_delay {*}$outside -min 0 [get_ports sign]

# The outputs switch the trim DAC, the clock generator and the comparator,
# which are given the second half of the period to settle.
set_output_delay {*}$outside -max [expr {0.5 * $period}] $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n has no clock. Its release is taken by the two-stage synchroniser, so
# the wire to that synchroniser is only bounded to half a period, and removal
# from the pin is not timed.
set_max_delay [expr {0.5 * $period}] -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
