# ----------------------------------------------------------------------------
# constraint.sdc    Clocks, crossings and ports of the calibration logic
# ----------------------------------------------------------------------------

current_design quadra_logic

# ---------------------------------------------------------------- clocks
# The reference at the top of its range (162.5 MHz). div_clk is timed at the
# highest frequency that it can see, a free-running /2 at ff (322.7 MHz).
set ref_period     6.154
set div_period     3.050
set logic_period   [expr {2 * $ref_period}]
set port_budget    [expr {0.2 * $logic_period}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_generated_clock -name logic_clk -source [get_ports ref_clk] -divide_by 2 \
    [get_pins {logic_clk$_DFF_PN0_/Q}]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- crossings
# Every crossing goes through a two-flop synchroniser. The Gray count must
# reach its synchroniser within one divided-clock period, so the crossings
# carry a maximum delay rather than a false path.
set logic_clocks [get_clocks {ref_clk logic_clk}]

set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to $logic_clocks
set_max_delay $div_period -ignore_clock_latency -from $logic_clocks -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to $logic_clocks
set_false_path -hold -from $logic_clocks -to [get_clocks div_clk]

# The watchdog's alarm forces lock and lol without a clock.
set_false_path -from [get_clocks div_clk] -to [get_ports {lock lol}]

# ---------------------------------------------------------------- ports
set register_inputs [get_ports {reg_sel reg_write reg_addr[*] reg_wdata[*]}]
set timed_outputs   [get_ports {reg_rdata[*] osc_en pump_en band[*] vb[*] icp[*] preset[*] lock lol cal_fail}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [concat $register_inputs [get_ports rst_n]]
set_load 0.010 [all_outputs]

set_input_delay  $port_budget -clock logic_clk $register_inputs
set_output_delay $port_budget -clock logic_clk $timed_outputs

# rst_n is asserted asynchronously and released through its synchronisers.
set_false_path -from [get_ports rst_n]
