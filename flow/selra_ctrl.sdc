# ----------------------------------------------------------------------
# selra_ctrl.sdc    Timing constraints of the controller
# ----------------------------------------------------------------------

# ---- clock: 4 MHz, 50% duty, the same net that feeds selra_clkgen ----

set period 250.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- derates: 5% early and late, cells and nets ----

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- inputs ----

set data_in [get_ports {cal conv}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# cal and conv come from logic on the same rising edge
set_input_delay -clock clk -max 50.0 $data_in
set_input_delay -clock clk -min 0.0  $data_in

# q is the comparator's latch, set within 25 ns of the rising edge and taken at the falling edge
set_input_delay -clock clk -max 25.0 [get_ports q]
set_input_delay -clock clk -min 0.0  [get_ports q]

# rst_n is released mid clock-low, as the benches release it, away from both edges
set_input_delay -clock clk -clock_fall -max 70.0 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 55.0 [get_ports rst_n]

# ---- outputs ----

# the controls drive kit gates of selra_swdrv and selra_clkgen over about 20 fF of wire
set rise_group [get_ports {run1 samp1 step1 cal1}]
set fall_group [get_ports {run2 step2 rst2 d2}]
set_load 0.025 [all_outputs]

# Each output delay is the period less the time the control may take after its own edge. The rising
# group must settle before phi1 starts, at least 14 ns after the rising edge, with 1 ns to spare.
set_output_delay -clock clk -max [expr {$period - 13.0}] $rise_group
set_output_delay -clock clk -min 0.0 $rise_group

# phi2e rises a few ns after the falling edge. clk_timing models these registers as kit flip-flops
# behind one clock buffer with a buf_2 on each output, which settle 3.24 ns ahead of phi2e at ff_cold
# and 3.75 ns at ss_hot; the same path takes 0.60 ns from the clock pin on ff_n40C_1v95 and at least
# 0.85 ns (tt_025C_1v80) at ss_hot. Keeping the 1 ns margin leaves 2.84 ns at the fast corner and
# 3.60 ns at the slow one, rounded down. With both corners in one session the tighter one holds.
if {[info exists ::env(SELRA_CORNER)] && $::env(SELRA_CORNER) eq "slow"} {
    set fall_budget 3.6
} else {
    set fall_budget 2.8
}
set_output_delay -clock clk -clock_fall -max [expr {$period - $fall_budget}] $fall_group
set_output_delay -clock clk -clock_fall -min 0.0 $fall_group

# the results are registered and read by the host on a later edge
set results [get_ports {value[*] code[*] ovr valid beta[*] ready cal_err busy}]
set_output_delay -clock clk -max [expr {$period / 2}] $results
set_output_delay -clock clk -min 0.0 $results
