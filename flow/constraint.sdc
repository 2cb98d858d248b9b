# emeladder_logic constraints

current_design emeladder_logic

# UPDATE strobe
# A trim write is rare and slow, so 50 ns (20 MHz) is a fast host's rate.
create_clock -name update -period 50 [get_ports UPDATE]
set_clock_uncertainty -setup 0.2 [get_clocks update]
set_clock_uncertainty -hold 0.05 [get_clocks update]
set_clock_transition 0.2 [get_clocks update]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pin drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The host settles D within half a period after an UPDATE edge, and may
# change it again at once after the edge (the testbench does both).
set_input_delay -max 25 -clock update [get_ports {D[*]}]
set_input_delay -min 0 -clock update [get_ports {D[*]}]

# RST_N is released at least 5 ns away from either side of an UPDATE edge.
set_input_delay -max 45 -clock update [get_ports RST_N]
set_input_delay -min 5 -clock update [get_ports RST_N]

# T and B must settle within 5 ns of the UPDATE edge, half of the 10 ns
# that the settling budget gives the logic and the level shifters.
set_output_delay -max 45 -clock update [all_outputs]
set_output_delay -min 0 -clock update [all_outputs]

# clocks propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
