# Characterization description of uxpadrow__esdsec (read by char/char.tcl; see char/README.md)
# Secondary ESD stage: PAD - R1 (about 88 kohm) - CORE, diodes CORE-VPWR and CORE-VGND.
# Described as what a user places it for: PAD is the input from the pad, CORE follows it
# (function "PAD") into a receiver, with a measured PAD -> CORE arc (R1 charging the
# diodes and the receiver's input) at receiver loads up to 20 fF.  The cell is a resistor,
# not a driver: it must never drive a net of the core, hence dont_use; passive: CORE's
# load charges from PAD, so internal energy is the supply energy as measured.  Wells are
# tied inside the cell (rings on VPWR/VGND): no VPB/VNB.  The RC settles in nanoseconds:
# the bench's settle-time floor is 10 ns; CORE's transition is the RC's, several ns, so its
# max_transition is 10 ns (char/README.md, ESD cells).  R1 (res_xhigh_po_0p35): its wrapper
# subcircuit is in the kit's rescap/ file, added to the continuous models (results equal to
# the full model set's, one run 1.9 s instead of 7.7 s).  Its edges take nanoseconds: the
# bench's time step is capped at 20 ps (tstep) rather than a tenth of the input ramp (delays
# within 0.03 %, capacitance within 2 % of the finer step at the fastest input slew; 4x faster).
dict create kind esd dont_use 1 passive 1 settle_floor 10.0 tstep 0.02 \
    models {rescap/sky130_fd_pr__model__res.model.spice} \
    supplies {VPWR primary_power VGND primary_ground} \
    pins {
        PAD  {dir input}
        CORE {dir output function "PAD" max_capacitance 0.02 max_transition 10.0}
    }
