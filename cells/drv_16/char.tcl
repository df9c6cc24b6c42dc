# Characterization description of uxpadrow__drv_16 (read by char/char.tcl; see char/README.md)
# settle_ns_per_pf: bench settle time per pF at tt (its 2 % settling at pad loads)
# datasheet driver, plot_load, ds_loads: the datasheet page of a pad driver (edge into 2 pF)
# pad loads: the load index reaches 5 pF
dict create kind logic datasheet driver plot_load 2.0 ds_loads {0.05 2.0} settle_ns_per_pf 2.2 pins {
    A {dir input}
    X {dir output function "A" max_capacitance 5.0}
} loads {0.0005 0.005 0.02 0.1 0.5 2.0 5.0}
