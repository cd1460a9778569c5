current_design swante_demo

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# DOMINO CELLS
# The CLK->Y arc would carry the clock on to each Y, and CTS would build a tree for every
# domino output. The CLK pins stay sinks of the clock tree.
set domino [get_cells -hierarchical -filter "ref_name =~ swante_*_and2_*"]
set_sense -type clock -stop_propagation [get_pins -of_objects $domino -filter "direction == output"]

# A data input falls in precharge and must settle before CLK rises again. OpenSTA times the
# Liberty's non-sequential setup against the rising edge before the launching fall, so the
# check moves one period on, and the hold check back to the falling edge.
set domino_inputs [get_pins -of_objects $domino -filter "direction == input && name != CLK"]
set_multicycle_path -setup 2 -to $domino_inputs
set_multicycle_path -hold 1 -to $domino_inputs
