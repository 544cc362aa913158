# Constraints of the output deserializer, times in ns and loads in pF

# clkout: 576 MHz from the analog block
set period 1.736
create_clock -name clkout -period $period [get_ports clkout]

# 5% derate on every cell, net and path
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads outside the block. dout is driven by the modulator's output buffer and measured with it
# (below), so a kit buffer here counts its drive twice, on the safe side.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clkout]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {dout rst_n}]
set_load 0.02 [all_outputs]

# dout changes 1.05 to 1.29 ns after clkout's rising edge at this block's clkout pin (tt, ss 1.71 V -40 C,
# ff 1.89 V 105 C); 0.1 ns more on either side. The delay counts from the edge at the port: dout and
# clkout leave the analog block together, and the registers see clkout later by this block's own tree.
set_input_delay -clock clkout -max 1.40 [get_ports dout]
set_input_delay -clock clkout -min 0.95 [get_ports dout]

# rst_n comes from the system, asynchronous to clkout: it clears the two release flops at once and its
# release is retimed by them. Its hold and removal against clkout mean nothing; the path is still bounded
# to one clkout period, wire and buffers only, so that the reset net stays short.
set_input_delay -clock clkout 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# word[7:0] and wclk all leave registers on the same clkout edges. The filter behind takes word on wclk's
# rising edge, four clkout periods after word changes; holding every output to settle inside one clkout
# period of its edge (and not before the edge) keeps word's skew against wclk under one period, so
# at least three periods of the four remain on either side for the filter.
set_output_delay -clock clkout -max 0 [all_outputs]
set_output_delay -clock clkout -min 0 [all_outputs]

# Once the tree is built (flow/post_cts.tcl, the sign-off run of flow/flow.py), clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
