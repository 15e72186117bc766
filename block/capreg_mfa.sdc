# Clock and port constraints of capreg_mfa

current_design capreg_mfa

# Clock from the carry path of the adders' tt Liberty (doc/block.rst)
set clock_period 5.0
set io_fraction 0.2

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# Ports
set data_inputs [all_inputs -no_clocks]
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk $data_inputs
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.0175 [all_outputs]

# Launch SAVE from the falling edge, because the flops allow it to change only while CLK is low.
# From the rising edge, its rise would fail the flops' hold at ss.
set_input_delay [expr {$clock_period * $io_fraction}] -clock clk -clock_fall [get_ports SAVE]
