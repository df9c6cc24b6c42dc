# uxpadrow__drv_16: X = A, pad-facing output driver of drive 16.
# Split skewed pre-driver (kit_drivers.tcl) driving a 7-finger output stage:
#   NG = !A: NMOS 1.30/0.15 down (hard), PMOS 2.00/0.30 up (gentle)
#   PG = !A: PMOS 2.00/0.15 up (hard),   NMOS 1.30/0.30 down (gentle)
#   output: NMOS 7 x 0.95 um, PMOS 7 x 2.00 um (L 0.15)
uxp::cell_begin uxpadrow__drv_16 13
uxp::nwell_band
set drv [uxp::split_driver 1.30 2.00 7 0.95 2.00]
set pre [dict get $drv pre]; set ost [dict get $drv ost]
uxp::bar_pin A [uxp::col 2] $pre
uxp::drive_pin X [lindex [dict get $ost drains] 1]
uxp::power_pins
