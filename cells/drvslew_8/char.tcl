# Characterization description of uxpadrow__drvslew_8 (read by char/char.tcl; see char/README.md)
# settle_ns_per_pf: bench settle time per pF at tt (its 2 % settling at pad loads)
# slew-limited pad driver; pad loads: the load index reaches 5 pF.  Its resistor's
# model (res_high_po_1p41) is in the kit's legacy includes: models full.
dict create kind logic settle_ns_per_pf 7 models full pins {
    A {dir input}
    X {dir output function "A" max_capacitance 5.0}
} loads {0.0005 0.005 0.02 0.1 0.5 2.0 5.0}
