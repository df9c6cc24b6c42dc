# Characterization description of uxpadrow__drv_8 (read by char/char.tcl; see char/README.md)
# settle_ns_per_pf: bench settle time per pF at tt (its 2 % settling at pad loads)
# pad loads: the load index reaches 5 pF
dict create kind logic settle_ns_per_pf 3.5 pins {
    A {dir input}
    X {dir output function "A" max_capacitance 5.0}
} loads {0.0005 0.005 0.02 0.1 0.5 2.0 5.0}
