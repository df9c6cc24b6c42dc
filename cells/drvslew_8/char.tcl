# Characterization description of uxpadrow__drvslew_8 (read by char/char.tcl; see char/README.md)
# settle_ns_per_pf: bench settle time per pF at tt (its 2 % settling at pad loads)
# datasheet driver, plot_load, ds_loads: the datasheet page of a pad driver (edge into 2 pF)
# slew-limited pad driver; pad loads: the load index reaches 5 pF.  Its resistor's
# model (res_high_po_1p41) is a wrapper in the kit's rescap/ includes: models names that file.
dict create kind logic datasheet driver plot_load 2.0 ds_loads {0.05 2.0} settle_ns_per_pf 7 models {rescap/sky130_fd_pr__model__res.model.spice} pins {
    A {dir input}
    X {dir output function "A" max_capacitance 5.0}
} loads {0.0005 0.005 0.02 0.1 0.5 2.0 5.0}
