# Encoder constraints at 125 MHz, timed from CLK at the core's pin

create_clock -name clk -period 8.0 [get_ports clk]

# TH is launched by the comparators at the rising CLK edge and changes 0.2 to 1.5 ns after CK
# (rows ramp_th_hold and ramp_th_valid). CK lags CLK by 0.3 ns at most, and we take at least
# 0.15 ns for the early bound. The encoder samples TH on the falling edge.
set th_ports [get_ports {th[*]}]
set_input_delay -clock clk -max 1.8 $th_ports
set_input_delay -clock clk -min 0.35 $th_ports

# rst_n is released by the chip's logic, which runs on the rising edge, so we time its recovery
# and removal at the encoder's falling edge like a register output.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# the chip's logic takes D on the rising edge
set_output_delay -clock clk 2.0 [get_ports {d[*]}]

# TH comes from the comparators' minimum-size inverters, which are a little weaker than an inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $th_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
