# ------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of sar_ctrl
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set clk_period 714.2857

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# Pads, including the asynchronous reset
set pad_inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "dec"} { lappend pad_inputs $port }
}

set_input_delay {*}$outside -max [expr {0.30 * $clk_period}] $pad_inputs
set_input_delay {*}$outside -min 0.0                          $pad_inputs

# DEC resolves while cmpclk is high and is captured at the falling edge, so its
# budget runs from the rising edge and leaves 0.15 of the period before the fall.
set_input_delay {*}$outside -max [expr {0.35 * $clk_period}] [get_ports dec]
set_input_delay {*}$outside -min 0.0                          [get_ports dec]

# Kit buffers in front of the analog blocks. cmpclk is the comparator's own
# clock and nothing samples it, so it gets a latest arrival but no hold bound.
# Its branch leaves the tree ahead of the registers and would otherwise fail
# hold against their mean arrival.
set data_outputs {}
foreach port [all_outputs] {
  if {[get_name $port] ne "cmpclk"} { lappend data_outputs $port }
}

set_output_delay {*}$outside -max [expr {0.20 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                          $data_outputs
