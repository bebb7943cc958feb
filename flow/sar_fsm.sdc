# ---------------------------------------------------------------------------------------
# sar_fsm.sdc  constraints of the SAR FSM at 20 MHz
# ---------------------------------------------------------------------------------------
current_design sar_fsm

# ---- clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# ---- derate, on every path at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- inputs, each from a kit buffer
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# The latch resolves within 15 ns of the falling edge that strobes it.
set_input_delay 15.0 -clock clk -clock_fall [get_ports cmp]

# The manual mode's lines are quasi-static, given a fifth of the period into the registers.
# Their way straight through to code and strobe_en has no clock on it.
set_input_delay 10.0 -clock clk [get_ports {force_en force_code[*]}]
set_false_path -from [get_ports {force_en force_code[*]}] -to [get_ports {code[*] strobe_en}]

# rst_n is asynchronous: its release is re-timed by the two-flop synchroniser.
set_false_path -from [get_ports rst_n]

# ---- outputs
# The bias chain settles in the half cycle before the strobe: code and strobe_en have
# 5 ns of it after the rising edge, the remaining 20 ns being the analog chain's.
set_output_delay 20.0 -clock clk -clock_fall [get_ports {code[*] strobe_en}]
set_output_delay 10.0 -clock clk [get_ports done]

# done and strobe_en each drive a kit buffer or gate input (2.1 fF) and a short wire.
set_load 0.010 [get_ports {done strobe_en}]
