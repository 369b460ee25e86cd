# iqmod_logic timing

create_clock -name dclk -period 10.0 [get_ports dclk]
set_clock_uncertainty 0.1 [get_clocks dclk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Codes, sideband select and reset from pins
set code_inputs [get_ports {i_code[*] q_code[*] sb rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Codes change on the falling edge of DCLK and are taken on the rising edge,
# so inputs are referred to the falling edge.
set_input_delay -clock dclk -clock_fall -max 2.0 $code_inputs
set_input_delay -clock dclk -clock_fall -min 0.5 $code_inputs

# CAL is asynchronous and meets two synchronising flops
set_false_path -from [get_ports cal]

# The comparators decide within 5 ns of STROBE, which leaves the logic just after a
# rising edge. Their outputs fall only after STROBE falls on the next edge.
set decisions [get_ports {dec_i dec_q}]
set_input_delay -clock dclk -max 7.0 $decisions
set_input_delay -clock dclk -min 0.3 $decisions

# Switch lines into the DAC cells, trims and detector controls into the analog blocks
set analog_outputs [get_ports {i_sw[*] q_sw[*] trim_i[*] trim_q[*] sense_* cal_done}]
set_load 0.005 $analog_outputs
set_output_delay -clock dclk -max 6.0 $analog_outputs
set_output_delay -clock dclk -min 0.0 $analog_outputs
