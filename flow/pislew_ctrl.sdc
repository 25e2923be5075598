# Calibration logic, 100 MHz
current_design pislew_ctrl

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# 5 % on every cell and net, both ways
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# port budgets
# NTRIP and PTRIP come from the detectors' comparators, which CLK also clocks,
# and the other inputs from the VDDIO detector, the VREF monitor and RESETn, all
# through the bridge inverters. The outputs feed the kit buffers ahead of the
# level shifters. Each hop outside the logic is given a quarter of the period.
# The minimum delays stay at zero, the safe side for hold.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set budget [expr {0.25 * $period}]
set_input_delay -clock clk -max $budget $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0 $outputs

# bridge inverters in, buf_2 inputs and their wires out
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]
set_load 0.01 $outputs
