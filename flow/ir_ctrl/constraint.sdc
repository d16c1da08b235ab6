#------------------------------------------------------------------------------
# constraint.sdc   ir_ctrl timing at the 4 MHz tester clock
#------------------------------------------------------------------------------

# clock
create_clock -name tclk -period 250 [get_ports tclk]
# Tester clock jitter moves the next edge only, so hold keeps no uncertainty.
set_clock_uncertainty -setup 0.2 [get_clocks tclk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# Each output feeds one sg13g2_buf_2 in the analog core over up to about 100 um of wire.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# code input
# The code source updates within the first 25 ns after the rising tclk edge.
set_input_delay -clock tclk -max 25 [get_ports code_in*]
set_input_delay -clock tclk -min 0 [get_ports code_in*]

# test input
# The tester moves test while tclk is low and at least 20 ns before the next rising edge.
set_input_delay -clock tclk -clock_fall -max 105 [get_ports test]
set_input_delay -clock tclk -clock_fall -min 0 [get_ports test]

# outputs
# The core needs 200 ns of settling before the next code edge, so every output is due 50 ns after the rising edge.
set_output_delay -clock tclk -max 200 [all_outputs]
set_output_delay -clock tclk -min 0 [all_outputs]

# test to the outputs
# test is a mode level for tben and the code mux, and the tester grades the code it selects only after the
# core has settled, hundreds of ns later. Its timing to the counter stays in the recovery and removal checks.
set_false_path -from [get_ports test] -to [all_outputs]
