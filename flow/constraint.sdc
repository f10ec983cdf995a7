set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# CLOCKS
create_clock -name clk_ref -period 40 [get_ports clk_ref]

# fdiv is the VCO over 16, at most 4.9 GHz / 16 = 306 MHz.
create_clock -name fdiv -period 3.2 [get_ports fdiv]

# RIPPLE CLOCKS
# Each stage toggles on the falling edge of the stage before, so each gets a divided clock for its own
# toggle path, from the clock pin of the stage before. They are created once the tree is built,
# because the tree builder would take every stage's output net, data loads and all, for a clock net
# and give it a tree of its own. They sit on the stages' clock pins, not on the Q pins: on a Q pin
# OpenSTA launches that register's data from the clock source with no clock-to-Q delay. Each names its
# master, because OpenSTA hangs on a -source at a register's clock pin without one.
set counter [get_cells {count[*]*}]

if {$tree_built} {
    create_generated_clock -name count_1 -master_clock fdiv -source [get_pins {count[0]*/CLK}] \
        -edges {1 3 5} [get_pins {count[1]*/CLK_N}]

    for {set stage 2} {$stage < 12} {incr stage} {
        set previous [expr {$stage - 1}]
        create_generated_clock -name count_$stage -master_clock count_$previous \
            -source [get_pins "count\[$previous\]*/CLK_N"] -edges {2 4 6} \
            [get_pins "count\[$stage\]*/CLK_N"]
    }

    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
# fdiv leaves the macro's isolation gate.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__lpflow_inputiso0p_1 -pin X [get_ports fdiv]
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set_input_delay {*}$outside -max 8 [get_ports {target[*]}]
set_input_delay {*}$outside -min 0 [get_ports {target[*]}]
set_output_delay {*}$outside -max 8 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# WINDOW GATE
# window is launched by clk_ref and is asynchronous to fdiv. The gating cell's latch takes it on
# whichever fdiv edge comes first, and a count may be the floor or the ceiling of f T/16 anyway. Every
# path to the enable, the reset's clear of window included, is held to one fdiv period less the cell's
# own setup, so that the window's edge reaches the latch within one pulse. Hold against fdiv has no
# meaning here.
set_max_delay 3.2 -ignore_clock_latency -to [get_pins window_gate/GATE]
set_false_path -hold -to [get_pins window_gate/GATE]

# COUNTER CLEAR
# count_clear, and reset through it, asserts and releases the counter only while the gated clock is
# off. It is released 3 clk_ref cycles before the window opens, so its paths into the counter are
# held to one clk_ref period with no hold or removal check against the counter's clocks.
set_max_delay 40 -ignore_clock_latency -from [get_clocks clk_ref] -to $counter
set_false_path -hold -from [get_clocks clk_ref] -to $counter

# COUNT READ
# The count is read 2 clk_ref cycles after the window closes and holds still in between. One cycle
# is left for the last admitted fdiv pulse and the ripple through 12 stages, and the read path is
# held to the other. The clear that follows the read reaches the readers through the counter's reset
# pins from count_clear, a clk_ref path that keeps its ordinary setup and hold checks.
set_max_delay 40 -ignore_clock_latency -from $counter -to [get_clocks clk_ref]
set_false_path -hold -from $counter -to [get_clocks clk_ref]

# ASYNCHRONOUS INPUTS
# en and rst_n are asynchronous. Each enters a two-stage synchroniser, rst_n clears its own at once
# and en also sets slept at once. They are given clk_ref only so that their paths count as
# constrained. Every path from them is held to one clk_ref period, so that a change is seen within
# the cycle that samples it, and has no hold or removal check.
set_input_delay 0 -clock clk_ref [get_ports {en rst_n}]
set_max_delay 40 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]
