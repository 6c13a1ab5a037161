# Canlume logic constraints
current_design canlume_logic

# Reference clock
set ref_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Feedback clock
# The fastest band at ff (about 1.8 GHz) divided by 12 gives 150 MHz during the search, and 5.5 ns keeps
# the dividers' 1.2 times margin.
set fb_period 5.5
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty 0.1 [all_clocks]

# Crossings between the clocks
# Only Gray-coded counts and the watchdog's flag cross, each into a synchroniser, so their skew is held
# under one fb period and hold is not timed between the unrelated clocks.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]

# Reset, released through a synchroniser in each clock domain
set_false_path -from [get_ports rst_n]

# PFD samplers, clocked 1.25 ns after the reference and fb edges, which lie together in lock
set_input_delay -max 2.0 -clock ref_clk [get_ports {late early}]
set_input_delay -min 1.25 -clock ref_clk [get_ports {late early}]

# Window comparators
# They follow vctrl, which moves only in the pump pulse after a reference edge, and each goes into a
# synchroniser.
set_input_delay -max [expr 0.5 * $ref_period] -clock ref_clk [get_ports {hi lo}]
set_input_delay -min 0.0 -clock ref_clk [get_ports {hi lo}]

# APB and clock good, with 30 % of the period in the chip's bus
set apb_in [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max [expr 0.3 * $ref_period] -clock ref_clk $apb_in
set_input_delay -min 0.2 -clock ref_clk $apb_in
set_output_delay -max [expr 0.3 * $ref_period] -clock ref_clk [get_ports {prdata[*] pready pslverr clock_good}]
set_output_delay -min 0.0 -clock ref_clk [get_ports {prdata[*] pready pslverr clock_good}]

# Controls to the analog core
# The PFD's enable and the dividers' ratio must settle 2 ns before the next reference edge.
set core_out [get_ports {pd settle preset enable gate_enable core_rst_n ratio[*] band[*]}]
set_output_delay -max 2.0 -clock ref_clk $core_out
set_output_delay -min 0.0 -clock ref_clk $core_out

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Derate of 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95
