# ============================================================================
# constraint.sdc           clock, port budgets and derate of the logic
# ============================================================================

current_design subrail_logic

set period 195.3125
create_clock -name CLK -period $period [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {RESET_N PD HOLD BS}]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers once the tree is
# built, and from the clock port before it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# The quantizer's flop updates BS on the falling edge, so BS is stable from
# half a period after the rising edge. A further tenth of the period covers
# that flop's clock-to-output and its wire.
set_input_delay {*}$outside -min [expr {0.5 * $period}] [get_ports BS]
set_input_delay {*}$outside -max [expr {0.6 * $period}] [get_ports BS]

# RESET_N, PD and HOLD are asynchronous and only reach the synchronisers
set_input_delay {*}$outside -min 0 [get_ports {RESET_N PD HOLD}]
set_input_delay {*}$outside -max [expr {0.5 * $period}] [get_ports {RESET_N PD HOLD}]

# the reading logic keeps half the period for its wiring and setup
set_output_delay {*}$outside -min 0 [all_outputs]
set_output_delay {*}$outside -max [expr {0.5 * $period}] [all_outputs]
