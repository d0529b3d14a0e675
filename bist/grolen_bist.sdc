# ============================================================================
#  grolen_bist.sdc  Timing constraints of the self-test controller
# ============================================================================

current_design grolen_bist

# ----------------------------------------------------------------------------
#  Clock and derate
# ----------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
#  System side
# ----------------------------------------------------------------------------

set system_inputs  [get_ports {reset bist_start en we address[*] data[*]}]
set system_outputs [get_ports {bist_busy bist_done bist_fail bist_fail_address[*] bist_fail_background[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $system_inputs
set_input_delay  2.0 -clock clk $system_inputs
set_output_delay 2.0 -clock clk $system_outputs

# ----------------------------------------------------------------------------
#  Macro side
# ----------------------------------------------------------------------------
# Q is valid at most 5 ns after the edge. Its fastest move in the read
# bench, 1.15 ns at ff and -40 C, is rounded down to 1 ns for hold. The
# macro's input registers need at most 0.2 ns of setup and of hold.

set macro_inputs [get_ports {macro_en macro_we macro_address[*] macro_data[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {macro_q[*]}]
set_input_delay  -max 5.0 -clock clk [get_ports {macro_q[*]}]
set_input_delay  -min 1.0 -clock clk [get_ports {macro_q[*]}]
set_output_delay -max 0.2  -clock clk $macro_inputs
set_output_delay -min -0.2 -clock clk $macro_inputs

set_load 0.01 [all_outputs]
