# Planted fault (issue 3, CI fault 3): uxpadrow__ebuf_8 with its data and enable
# pin labels swapped (A on the OE gate column, OE on the A gate column).  The cell
# is asymmetric, so LVS must fail, and the extracted netlist simulated against the
# Verilog model must disagree (run.sh).
source [file join [file dirname [info script]] .. .. .. cells ebuf_8 ebuf_8.tcl]
foreach g [list [dict get $tri g0] [dict get $tri g2]] {
    uxp::box_um [expr {$g-0.085}] [expr {[uxp::t pin_y]-0.085}] [expr {$g+0.085}] [expr {[uxp::t pin_y]+0.085}]
    erase labels
}
uxp::input_pin A [dict get $tri g0]
uxp::input_pin OE [dict get $tri g2]
