# Constraints of ankerbit_seq

current_design ankerbit_seq

# Clock at its port and at the gate outputs
create_clock -name clk -period 100 [get_ports CLK]
create_generated_clock -name cks -combinational -source [get_ports CLK] \
    [get_pins u_cks_gate/X]
create_generated_clock -name cks_n -combinational -invert \
    -source [get_pins u_cks_gate/X] -master_clock cks [get_pins u_cks_inv/Y]
create_generated_clock -name pclk -combinational -source [get_ports CLK] \
    [get_pins u_pclk_gate/X]

# Asynchronous power-down and the asleep latch
# PD may change at any time, and the latch changes only while CLK is low by
# construction. Both are timed by the transistor benches, not here.
set_false_path -from [get_ports PD]
set_false_path -through [get_pins u_rst/Y]
set_false_path -to [get_ports SLEEP_T]

# Register outputs to the periphery and the user
set_output_delay 20 -clock clk [get_ports {READY SLEEP_M CLAMP}]
set_output_delay -min 0 -clock clk [get_ports {READY SLEEP_M CLAMP}]

# Isolation path
# QC comes from the output latches and Q is taken by the user at the next CLK
# rise. QC to Q gets 1 ns at the Liberty corners, about a quarter of the
# sense, latch and isolation budget at 0.7 V.
set_input_delay 0 -clock clk [get_ports {QC[*]}]
set_output_delay 0 -clock clk [get_ports {Q[*]}]
set_max_delay 1.0 -from [get_ports {QC[*]}] -to [get_ports {Q[*]}]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {CLK PD}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {QC[*]}]
set_load 0.060 [get_ports PCLK]
set_load 0.060 [get_ports SLEEP_M]
set_load 0.050 [get_ports CLAMP]
set_load 0.005 [get_ports {SLEEP_T READY}]
set_load 0.005 [get_ports {Q[*]}]

# Derate of 5 % on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05
