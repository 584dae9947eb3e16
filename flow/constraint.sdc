# Sequencer at the 200 MHz conversion clock
current_design sequencer

# Both edges of clk are used, so the paths between rising and falling registers
# are half-cycle paths and are timed as such. No exception covers them.
create_clock -name clk -period 5.0 [get_ports clk]

# post_cts.tcl and corner_timing.tcl set clock_tree_built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive, and a phase driver's inputs with their wire as load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {enable gray_in[*]}]
set_load 0.02 [all_outputs]

# enable is asynchronous and reaches only the clear pins of the synchroniser.
# These delays keep recovery and removal of those pins timed. Removal from 0 ns
# makes the flow pad enable with delay cells, which only delays the reset.
set_input_delay -clock clk -max 2.0 [get_ports enable]
set_input_delay -clock clk -min 0.0 [get_ports enable]

# gray_in settles after the fine strobe, which rises on the falling edge of the
# last slot, so it has half a period plus 0.5 ns for the latches and the encoder.
# It moves again only when fine_strobe falls and seg_clear rises on the capturing
# edge and reset the fine latches and the segment register. Those two outputs
# leave no sooner than 0.3 ns after the edge (checked below), so the code is held
# at least that long.
set_input_delay -clock clk -max 3.0 [get_ports {gray_in[*]}]
set_input_delay -clock clk -min 0.3 [get_ports {gray_in[*]}]

# The phases have no register behind them, but each must settle 0.3 ns ahead of
# the next rising edge, so a phase launched on the falling edge has 2.2 ns.
set phases [get_ports {track test_sel coarse_az coarse_strobe fine_az fine_held fine_strobe seg_clear seg_capture}]
set_output_delay -clock clk -max 0.3 $phases
set_output_delay -clock clk -min 0.0 $phases

# hold of gray_in: fine_strobe and seg_clear at least 0.3 ns after the edge
set_output_delay -clock clk -min -0.3 [get_ports {fine_strobe seg_clear}]

# The code pins are read on the next rising edge, with 1 ns for the wiring and
# the reader's setup.
set code_pins [get_ports {code[*] valid ready fault}]
set_output_delay -clock clk -max 1.0 $code_pins
set_output_delay -clock clk -min 0.0 $code_pins
