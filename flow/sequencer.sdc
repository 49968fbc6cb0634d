current_design sequencer

# CLOCK
set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
set control_inputs [get_ports {start tm[*]}]
set_input_delay -clock clk -max [expr 0.4 * $clk_period] $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs

# The comparators latch on comp_en, which rises at the falling edge, and their level-shifted
# decisions must settle before the next rising edge. Their reset after comp_en falls gives the
# hold bound, taken here as zero.
set comparator_inputs [get_ports {comp_hi comp_lo}]
set_input_delay -clock clk -max [expr 0.75 * $clk_period] $comparator_inputs
set_input_delay -clock clk -min 0.0 $comparator_inputs

# rst_n only clears the two-stage reset synchronizer, whose release is timed from its own
# registers, so the asynchronous assertion and release at the port carry no timing.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# cm1 and cm2 are the clock and its inverse for the common-mode feedback switches. The drivers'
# delay chains set their order against the other switches, so they have no output delay here.
set registered_outputs [get_ports {s1_unity s1_join c0_* c1_* c2_* s2_unity c3_* comp_en \
    cm_preset code[*] done busy}]
set_output_delay -clock clk -max [expr 0.2 * $clk_period] $registered_outputs
set_output_delay -clock clk -min 0.0 $registered_outputs

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
