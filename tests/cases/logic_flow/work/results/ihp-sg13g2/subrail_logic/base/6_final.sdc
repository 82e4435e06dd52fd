###############################################################################
# Created by write_sdc
###############################################################################
current_design subrail_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name CLK -period 195.3125 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_input_delay 97.6562 -clock [get_clocks {CLK}] -min -add_delay -reference_pin [get_pins {c2[14]$_DFFE_PN0P_/CLK}] [get_ports {BS}]
set_load -pin_load 0.0100 [get_ports {DVALID}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
