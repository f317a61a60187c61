# ---------------------------------------------------------------------------
# pll_ctrl.sdc    clocks, crossing and port budgets of pll_ctrl
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# mon8 is taken at its fastest, band 7 at the clamp (1955 MHz at ff, -40 C,
# 1.26 V) divided by 8.
set reference_period  20.000
set mon8_period        4.092
set setup_uncertainty  0.200
set hold_uncertainty   0.050

create_clock -name clk  -period $reference_period [get_ports clk]
create_clock -name mon8 -period $mon8_period      [get_ports mon8]

set_clock_uncertainty -setup $setup_uncertainty [all_clocks]
set_clock_uncertainty -hold  $hold_uncertainty  [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Gray count crossing
# ---------------------------------------------------------------------------
# The count moves one bit per mon8 edge and is sampled by a two-flop
# synchroniser on clk, so only the spread of its bits matters. Half a mon8
# period from launch to the first stage keeps the spread well inside one
# period whatever the phase of the two clocks. OpenSTA has no -datapath_only
# and takes -ignore_clock_latency for the same bound.
set gray_bound 2.000

set_max_delay -ignore_clock_latency -from [get_clocks mon8] -to [get_clocks clk] $gray_bound
set_false_path -hold -from [get_clocks mon8] -to [get_clocks clk]

# Nothing else crosses. From clk to mon8 only rst_n reaches the reset
# synchroniser of the mon8 counter, whose release is taken again on mon8.
# Asynchronous clock groups would remove the bound above as well, so this
# direction is cut by a false path instead.
set_false_path -from [get_clocks clk] -to [get_clocks mon8]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set inputs  [get_ports {rst_n bus_we bus_addr[*] bus_wdata[*]}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# Budgets of the 20 ns reference period, counted from the tree's mean arrival
#                  ns        share of the period
set input_max      6.000   ;# 30 %
set input_min      1.000   ;#  5 %
set output_max     6.000   ;# 30 %
set output_min     0.000   ;#  0 %

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $input_max  $inputs
set_input_delay  {*}$outside -min $input_min  $inputs
set_output_delay {*}$outside -max $output_max $outputs
set_output_delay {*}$outside -min $output_min $outputs
