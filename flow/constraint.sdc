# Calibration logic constraints
current_design sar

# Set the 20 MHz clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Budget ports at 20% of the period
set io_delay [expr {0.2 * $period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# EN, the supply-ready and the gain pins are asynchronous: EN and ready reach only the
# two-flop release synchroniser, the gain pins only their own two-flop synchroniser
set_false_path -from [get_ports {en ready}]
set_false_path -from [get_ports {g[*]}]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
