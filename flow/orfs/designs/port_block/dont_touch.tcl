# ORFS PRE_FLOORPLAN hook: every instance of the synthesized port block is there
# on purpose (a role slot, a driver on a pad pin); ORFS' repair and buffer
# removal must keep them.  The nets too: the secondary ESD stage's CORE output is
# slow by design (R1 x the receiver), and repair_design would buffer it.
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]
puts "dont_touch: [llength [get_cells *]] instances, [llength [get_nets *]] nets"
