# Characterization description of uxpadrow__ebuf_8 (read by char/char.tcl; see char/README.md)
# settle_ns_per_pf: bench settle time per pF at tt (its 2 % settling at pad loads)
# datasheet driver, plot_load, ds_loads: the datasheet page of a pad driver (edge into 2 pF)
# tri-state pad driver: Z = A when OE = 1, high-impedance when OE = 0; pad loads to 5 pF.
# rpull: the tri-state bench's pull is 20 kohm (its own pin capacitance, some 30 fF,
# would hold the default 100 kohm pull for ns after the driver lets go).
dict create kind logic datasheet driver plot_load 2.0 ds_loads {0.05 2.0} settle_ns_per_pf 3.5 rpull 2e4 pins {
    A  {dir input}
    OE {dir input}
    Z  {dir output function "A" three_state "!OE" max_capacitance 5.0}
} loads {0.0005 0.005 0.02 0.1 0.5 2.0 5.0}
