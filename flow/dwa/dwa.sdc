set clk_period 156.25
set decision_early 1.0     ;# q can change once ckq rises after the clock falls
set decision_late 11.0     ;# ckq plus the latch decision
set dac_budget 20.0        ;# comparator-to-DAC path

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR DECISIONS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {q[*] rst}]
set_input_delay -clock clk -clock_fall -max $decision_late [get_ports {q[*]}]
set_input_delay -clock clk -clock_fall -min $decision_early [get_ports {q[*]}]

# DAC SELECTS
# sel must settle within the DAC budget of the latest decision. Counted back from the next clock
# fall, that leaves the q to sel logic exactly dac_budget and the pointer path decision_late more.
set_load 0.01 [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $decision_late - $dac_budget}] [get_ports {sel[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {sel[*]}]

# RESET
# rst comes from the bench with no relation to the clock. Its release is bounded like a crossing
# and has no hold check, and its input delay only gives the bound a start.
set_input_delay -clock clk 0 [get_ports rst]
set_max_delay -ignore_clock_latency $dac_budget -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
