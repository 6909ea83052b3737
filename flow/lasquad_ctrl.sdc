# ============================================================================
#  lasquad_ctrl.sdc        strobe clock and port budgets
# ============================================================================

current_design lasquad_ctrl

# ----------------------------------------------------------------------------
#  Strobe
# ----------------------------------------------------------------------------
# The array controller runs at 50 MHz and can strobe load on every cycle.
# The period is written out on the clock because the platform's synthesis
# reads it from this line.

create_clock -name load -period 20.0 [get_ports load]
set strobe_period [get_property [get_clocks load] period]

set_clock_uncertainty -setup 0.2  [get_clocks load]
set_clock_uncertainty -hold  0.05 [get_clocks load]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
#  Ports
# ----------------------------------------------------------------------------
# word and rst_n leave the controller on the strobe's own edge, so they may
# change at once after load rises, and arrive at most 60 percent of a
# period later across the array.

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set_input_delay -clock load -min 0.0                          [get_ports {word[*] rst_n}]
set_input_delay -clock load -max [expr 0.6 * $strobe_period] [get_ports {word[*] rst_n}]

# b feeds the driver slices, which hold no register. It must follow load
# within 2 ns, a tenth of the settling time allowed after a word edge.
set_output_delay -clock load -min 0.0                          [get_ports {b[*]}]
set_output_delay -clock load -max [expr $strobe_period - 2.0]  [get_ports {b[*]}]

# driver input and about 100 um of wire to the macro
set_load 0.02 [get_ports {b[*]}]

set_max_fanout 8 [current_design]
