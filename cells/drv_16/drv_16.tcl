# uxpadrow__drv_16: X = A, pad-facing output driver of drive 16.
# Split skewed pre-driver (kit_drivers.tcl) driving a 7-finger output stage:
#   NG = !A: NMOS 1.30/0.15 down (hard), PMOS 2.00/0.30 up (gentle)
#   PG = !A: PMOS 2.00/0.15 up (hard),   NMOS 1.30/0.30 down (gentle)
#   output: NMOS 7 x 0.95 um, PMOS 7 x 2.00 um (L 0.15)
uxp::cell_begin uxpadrow__drv_16 13
uxp::nwell_band
set pre [uxp::split_predriver [uxp::col 0] [uxp::t diff_x0] \
    {w 1.30 l 0.15} {w 1.30 l 0.30} {w 2.00 l 0.30} {w 2.00 l 0.15}]
set xg [uxp::gap_col [dict get $pre x1]]
set ost [uxp::output_stage [uxp::after_gap $xg] 7 0.95 2.00]
uxp::route_ng $pre $ost $xg
uxp::route_pg $pre $ost $xg
uxp::bar_pin A [uxp::col 2] $pre
uxp::drive_pin X [lindex [dict get $ost drains] 1]
uxp::power_pins
