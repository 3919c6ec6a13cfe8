# Calibration search constraints

current_design sar_cal

# clock at the fastest rate of the datasheet, 8 MHz
set clk_period 125.0
# the power report reads this at 4 MHz
if {[info exists ::sar_clock_period]} {
  set clk_period $::sar_clock_period
}
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# DEC arrives through the sg13g2_buf_1 that receives it beside the logic.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n track}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports dec]

# loads
# Each code bit feeds one sg13g2_buf_2 and one sg13g2_inv_2 (8 fF together)
# and a route to the DAC's drivers, taken as 12 fF.
set_load 0.020 [get_ports {code[*]}]

# EN, DONE, HOLD and CAL_FAIL each feed one sg13g2_buf_2 (2.5 fF) and a short route.
set_load 0.010 [get_ports {en done hold cal_fail}]

# comparator decision
# DEC is launched by the comparator on the rising edge at the CLK pin, which
# reaches it without this block's clock tree, so the delay counts from the
# port's edge. Its decision takes under 7 ns in its bench; 25 ns leaves room
# for the slow corners and a 1 mV input. It can flip right after the edge.
set_input_delay -clock clk -max 25.0 [get_ports dec]
set_input_delay -clock clk -min 0.0 [get_ports dec]

# asynchronous reset
# RST_N is released at any time and passes a two-stage synchroniser, so its
# release keeps only a bound on the wire to the synchroniser and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# tracking request
# TRACK comes from the host at any time and passes its own two-stage
# synchroniser, so it is bounded like RST_N. Its input delay only ties the
# synchroniser's D pin to the clock, so that it counts as a timed endpoint.
# The 10 ns bound sets the requirement.
set_input_delay -clock clk 0.0 [get_ports track]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports track]
set_false_path -hold -from [get_ports track]

# outputs to the analog blocks and the host
# Every output changes on the falling edge and must settle 10 ns ahead of the
# next rising edge, which fires the comparator on the settled code and sense
# supply.
set_output_delay -clock clk -max 10.0 [get_ports {code[*] en done hold cal_fail}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] en done hold cal_fail}]

# EN must never change before CLK has fallen at the comparator's clock gate.
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [get_ports en]
