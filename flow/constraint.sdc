# ----------------------------------------------------------------------------
# constraint.sdc   port budgets of ctrl against a virtual clock
# ----------------------------------------------------------------------------
current_design ctrl

# ---- virtual clock ---------------------------------------------------------
# ctrl holds no register. The clock stands for the one of the registers that
# drive pd and trim, and times every port path within its cycle.
set clk_period 10.0
create_clock -name vclk -period $clk_period

# ---- budgets ---------------------------------------------------------------
# Wiring to the controller takes 3 ns of the cycle on each side, which leaves
# ctrl 4 ns. The input minimum keeps a hold check on every path.
set inputs       [get_ports {pd rdy lg trim[*]}]
set input_max    3.0
set input_min    0.2
set output_max   3.0
set output_min   0.0

set_input_delay  -clock vclk -max $input_max  $inputs
set_input_delay  -clock vclk -min $input_min  $inputs
set_output_delay -clock vclk -max $output_max [all_outputs]
set_output_delay -clock vclk -min $output_min [all_outputs]

# ---- drivers and loads -----------------------------------------------------
# rdy comes from a small inverter in the bias generator.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {pd lg trim[*]}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports rdy]

# Loads in pF. hold and hold_b each reach about 160 um of gate width in the
# hold gates and bias switches of both tia. range_low drives the low range's
# feedback and level-shift switches of both tia (220 um), range_low_b their
# load switches, the bias generator's R_C switch and the DAC's range
# switches. bias_en reaches the bias generator's switches, the enables the
# trim DAC's, where src_en_b[3] gates 32 source switches of 0.3u/2u.
set_load 0.30 [get_ports {hold hold_b}]
set_load 0.40 [get_ports range_low]
set_load 0.20 [get_ports range_low_b]
set_load 0.05 [get_ports bias_en]
set_load 0.20 [get_ports {src_en_b[*]}]
set_load 0.03 [get_ports {snk_en[*]}]

# ---- derate ----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
