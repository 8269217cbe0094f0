current_design komtrim_logic

set period 100.0

create_clock -name clk -period $period [get_ports CLK]

# inputs from the controller
set inputs [get_ports {D[*] RST_N}]
set_input_delay -clock clk -max [expr 0.2 * $period] $inputs
set_input_delay -clock clk -min 0 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# switch-driver latches
# They open at the falling edge, which applies the code, and close at the rising edge. Their
# CLK may lag the logic's by 0.2 ns, so no line may move sooner than that after the edge.
set lines [get_ports {T[*] B[*]}]
set_output_delay -clock clk -clock_fall -max 0 $lines
set_output_delay -clock clk -min -0.2 -add_delay $lines
set_load 0.005 $lines

set_timing_derate -early 0.95
set_timing_derate -late 1.05
