# ============================================================================
# cabvor_phase.sdc   timing constraints of the phase logic
# ============================================================================
current_design cabvor_phase

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period 1250 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_max_fanout 8 [current_design]

# Swap drivers, OTA choppers and 15 fF of line on each phase, switch and
# inverter gates on the sample lines
set_load 0.050 [get_ports {PH1 PH2}]
set_load 0.010 [get_ports {S1 S2 SH}]

# Reset release and outputs, a fifth of the period
set_input_delay  -clock clk -max 250 [get_ports RST_N]
set_input_delay  -clock clk -min 0   [get_ports RST_N]
set_output_delay -clock clk -max 250 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------
# PH1 and PH2 form a cross-coupled loop through the two NORs. It is cut at
# the PH2 input of the PH1 NOR, so PH1 is timed from the counter and PH2 from
# PH1. The gap sessions of flow/report.tcl time each feedback arc on its own.
set_disable_timing -from B -to Y [get_cells u_ph1_nor]
