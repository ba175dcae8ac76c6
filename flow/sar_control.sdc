current_design sar_control

set period 500
set port_budget 100
set decision_budget 200

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# strobe and eq are the inverted clock behind an and gate, so each is a forwarded clock on its port
create_generated_clock -name strobe -source [get_ports clk] -combinational -invert [get_ports strobe]
create_generated_clock -name eq -source [get_ports clk] -combinational -invert [get_ports eq]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set inputs [get_ports {rst_n test_mode enable osr[*]}]
set outputs [get_ports {plate[*] reset store done pd sleep code[*] ready result[*]}]

# test_mode, enable, osr and rst_n each pass two flops and still keep a clocked budget
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $port_budget $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0 $outputs

# the latch resolves after the strobe rises, so its decision counts from that pin
set_input_delay -clock strobe -max $decision_budget [get_ports decision]
set_input_delay -clock strobe -min 0 [get_ports decision]
