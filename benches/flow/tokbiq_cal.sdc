# tokbiq_cal: constraints for the stock OpenROAD flow (benches/flow) and its one-corner timing
# (benches/flow/sta_corner.tcl). Time in ns, capacitance in pF (the sg13g2_stdcell Liberty's units).
# Read three times: by the flow before the tree (ports against the ideal clk), by post_cts.tcl and by
# sta_corner.tcl with ::clock_tree_built set (ports against the built tree's mean arrival at the
# registers, through /opt/signoff/sdc.tcl's at_mean_arrival).

source /opt/signoff/sdc.tcl

# ---- clocks
# clk: the 8 MHz calibration clock from the host
set clk_period 125.0
create_clock -name clk -period $clk_period [get_ports clk]

# start: the host's request pin clocks one toggle flop (start_t), so that a pulse of any width is
# caught. Its period is the clock's: the host raises start no more often than once a clock period
# (two edges within about 3 periods count as none). The toggle reaches the clk domain only through
# the two-flop synchroniser start_s1/start_s2, so the two clocks are asynchronous.
create_clock -name start -period $clk_period [get_ports start]
# asynchronous: start_t is read in the clk domain only by the synchroniser's first flop (start_s1)
set_clock_groups -name clk_start_async -asynchronous -group [get_clocks clk] -group [get_clocks start]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# host clock jitter and the tree's margin
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- derates: 5% on cell and net delays, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- drivers and loads
# Inputs: the host's pins and the two down-shifted analog signals (bias_ok through lvldown, cmp from
# the comparator's vddd inverters) are driven by small gates: sg13g2_buf_1, the weakest buffer.
set data_inputs [get_ports {por_n rst_n bias_ok cmp}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk start}]
# Outputs: each drives one lvlshift input (cells/lvlshift.spice: the input inverter and one 6 um
# pull-down, hv devices). Its charge over the vddd swing at tt is 25.9 fC, 21.6 fF (a scratch
# ngspice run of one shifter with its vdddsense and 0.5 pF on y and yb; not a kept bench).
set_load 0.022 [all_outputs]

# ---- port budgets, against the mean clk arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# cmp: the comparator's decision. It changes only after a strobe: cmp_clk leaves its flop at the clk
# edge that opens the strobe cycle, crosses a lvlshift and the comparator decides within its deck's
# 20 ns bound (benches/blocks/comparator.sp); it is sampled at the edge that ends that cycle, 125 ns
# later. 40 ns covers flop, shifter and decision with margin; 2 ns is below their sum.
set_input_delay {*}$outside -max 40.0 [get_ports cmp]
set_input_delay {*}$outside -min 2.0 [get_ports cmp]

# bias_ok: asynchronous (the bias block through lvldown), read only by the synchroniser bias_s1/
# bias_s2. Half a period bounds the wire to the first flop, which keeps the rest of the period for
# its resolution; 0 ns at the earliest.
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports bias_ok]
set_input_delay {*}$outside -min 0.0 [get_ports bias_ok]

# por_n, rst_n: asynchronous resets, asserted at any time. Their release is timed here against clk
# (input delays, so recovery and removal are checked at every clk-domain flop), not cut by a false
# path: a false path would leave the reset tree (rst_n & por_n to some 40 flops) with no bound at
# all, where these checks make the flow buffer it so that one release reaches every flop within the
# same clock cycle. The host releases them from its own clk-domain register (20% of the period, as
# for the outputs). Were a release asynchronous after all, the RTL takes it: in idle every flop's
# next state is its reset value but the synchronisers' first stages. The toggle flop start_t is
# clocked by start, whose group is asynchronous to clk: its reset release is not timed.
set_input_delay {*}$outside -max 25.0 [get_ports {por_n rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {por_n rst_n}]

# Outputs: every one is a flop. The analog side takes them through the level shifters (a few ns at
# 0.5 pF, benches/blocks/lvlshift.sp) and the host reads busy, done and range_err on its clk:
# 20% of the period for them, and no hold requirement beyond the edge.
set_output_delay {*}$outside -max 25.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
