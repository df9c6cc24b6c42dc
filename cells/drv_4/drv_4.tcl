# uxpadrow__drv_4: X = A, pad-facing output driver of drive 4.
# Split skewed pre-driver (kit_drivers.tcl) driving a 2-finger output stage:
#   NG = !A: NMOS 0.50/0.15 down (hard), PMOS 0.60/0.30 up (gentle)
#   PG = !A: PMOS 0.60/0.15 up (hard),   NMOS 0.50/0.30 down (gentle)
#   output: NMOS 2 x 1.00 um, PMOS 2 x 2.00 um (L 0.15)
uxp::cell_begin uxpadrow__drv_4 8
uxp::nwell_band
set drv [uxp::split_driver 0.50 0.60 2 1.00 2.00]
set pre [dict get $drv pre]; set ost [dict get $drv ost]
uxp::bar_pin A [uxp::col 2] $pre
uxp::drive_pin X [lindex [dict get $ost drains] 0]
uxp::power_pins
