# The macro's datasheet setup and hold at its input latches (ns)
set macro_setup 0.25
set macro_hold 0.10

current_design march_bist

# clock
create_clock -name clk -period 20.0 [get_ports clk]

# drivers, and 5 fF of short wire and latch input at each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# Budgets count from the mean clock arrival at the registers, as sign-off counts
# them. Before the tree is built, at_mean_arrival gives plain -clock clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set controls [get_ports {rst_n start test_mode}]
set macro_inputs [get_ports {cen wen tm a[*] d[*]}]
set status [get_ports {busy done fail}]

set_input_delay {*}$outside -max 2.0 $controls
set_input_delay {*}$outside -min 0.5 $controls

# The macro's access time, and the hold of q past the next rise
set_input_delay {*}$outside -max 6.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 1.5 [get_ports {q[*]}]

set_output_delay {*}$outside -max $macro_setup $macro_inputs
set_output_delay {*}$outside -min [expr {-$macro_hold}] $macro_inputs

# The microcontroller's registers read the status. We give them the budget of
# its own outputs until its timing is known.
set_output_delay {*}$outside -max 2.0 $status
set_output_delay {*}$outside -min -0.5 $status
