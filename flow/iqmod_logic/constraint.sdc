# iqmod_logic timing

create_clock -name dclk -period 10.0 [get_ports dclk]
set_clock_uncertainty 0.1 [get_clocks dclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Codes and reset from pins
set code_inputs [get_ports {i_code[*] q_code[*] rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Codes change on the falling edge of DCLK and are taken on the rising edge,
# so inputs are referred to the falling edge.
set_input_delay -clock dclk -clock_fall -max 2.0 $code_inputs
set_input_delay -clock dclk -clock_fall -min 0.5 $code_inputs

# Switch lines into the DAC cells
set switch_lines [get_ports {i_sw[*] q_sw[*]}]
set_load 0.005 $switch_lines
set_output_delay -clock dclk -max 6.0 $switch_lines
set_output_delay -clock dclk -min 0.0 $switch_lines
