# ============================================================================
# constraint.sdc
# Timing constraints of adc_correct
# ============================================================================

set clk_period 25.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------

set data_inputs [get_ports {digits[*] rst_n}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Digits
# ----------------------------------------------------------------------------

# A digit changes about 1.7 ns after its deciding edge and holds until the
# next decision of its stage. The late bound leaves room for slower latches at
# the slow corner, and the early bound takes no credit for the latch delay.
set digit_max 5.0
set digit_min 0.0

set falling_digits [get_ports {digits[0] digits[1] digits[4] digits[5] digits[8] digits[9]
                               digits[12] digits[13] digits[14]}]
set rising_digits  [get_ports {digits[2] digits[3] digits[6] digits[7] digits[10] digits[11]}]

set_input_delay -clock clk -clock_fall -max $digit_max $falling_digits
set_input_delay -clock clk -clock_fall -min $digit_min $falling_digits
set_input_delay -clock clk             -max $digit_max $rising_digits
set_input_delay -clock clk             -min $digit_min $rising_digits

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

# rst_n has no clock. Its spread to every register is bounded, and its release
# gets no hold check because it is not timed against clk.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# code and valid are taken by logic on the same clock. Half the period is left
# to its wiring and setup, and no hold time is assumed there.
set_output_delay -clock clk -max 12.5 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
