# uxpadrow__drv_8: X = A, pad-facing output driver of drive 8.
# Split skewed pre-driver (kit_drivers.tcl) driving a 4-finger output stage:
#   NG = !A: NMOS 0.80/0.15 down (hard), PMOS 1.20/0.30 up (gentle)
#   PG = !A: PMOS 1.20/0.15 up (hard),   NMOS 0.80/0.30 down (gentle)
#   output: NMOS 4 x 1.00 um, PMOS 4 x 2.00 um (L 0.15)
uxp::cell_begin uxpadrow__drv_8 10
uxp::nwell_band
set drv [uxp::split_driver 0.80 1.20 4 1.00 2.00]
set pre [dict get $drv pre]; set ost [dict get $drv ost]
uxp::bar_pin A [uxp::col 2] $pre
uxp::drive_pin X [lindex [dict get $ost drains] 0]
uxp::power_pins
