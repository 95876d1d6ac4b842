current_design ilcm_ctrl

# ps, the kit's time unit
set ref_period 4000
# the divider's rated top input of about 7.6 GHz over 14, rounded down
set divider_period 1800
set io_delay [expr {0.2 * $ref_period}]

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name div -period $divider_period [get_ports div]

set_input_delay $io_delay -clock clk_ref [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk_ref [all_outputs]

# crossings, each into the first stage of a synchroniser
set_false_path -from [get_clocks clk_ref] -to [get_pins {fcount.enable_sync[0]*/D}]
set_false_path -from [get_clocks clk_ref] -to [get_pins {fcount.gray_meta*/D}]
set_false_path -from [get_clocks div] -to [get_pins {fcount.fired_sync[0]*/D}]

# the count is read four reference cycles after the divider domain stops
set_false_path -from [get_cells {fcount.count*}] -to [get_clocks clk_ref]

# the watchdog gates lock and lol at once, with no reference clock to time it
set_false_path -from [get_cells {fcount.watchdog*}] -to [get_ports {lock lol}]

# the divider is held in reset, so quiet, while rst_n releases
set_false_path -from [get_ports rst_n] -to [get_clocks div]
