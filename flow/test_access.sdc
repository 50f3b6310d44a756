# ------------------------------------------------------------------------------
# test_access.sdc   Constraints of the test-access register
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------------------

set tester_inputs [get_ports {rst_n shift update sdi}]
set fuse_inputs   [get_ports {fuse_trim[*]}]
set macro_outputs [get_ports {trim[*] test_en test_sel}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports sdo]
set_load 0.005 $macro_outputs
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Tester ports
# ------------------------------------------------------------------------------

set outside [list -clock clk]

set_input_delay  {*}$outside -max 6.0 $tester_inputs
set_input_delay  {*}$outside -min 1.0 $tester_inputs
set_output_delay {*}$outside -max 6.0 [get_ports sdo]
set_output_delay {*}$outside -min 0.0 [get_ports sdo]

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# The fuse word is static once the part is powered, so it has no timed path.
set_input_delay  {*}$outside 0.0 $fuse_inputs
set_false_path -from $fuse_inputs

# Trim, test_en and test_sel drive inverters in the analog macro and reach no clocked receiver.
set_output_delay {*}$outside 0.0 $macro_outputs
set_false_path -to $macro_outputs
