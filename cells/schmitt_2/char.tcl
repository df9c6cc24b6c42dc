# Characterization description of uxpadrow__schmitt_2 (read by char/char.tcl; see char/README.md)
# logically a buffer; its hysteresis is measured by char/input/hyst.sh (nine points);
# its datasheet shows them (datasheet hyst)
dict create kind logic datasheet hyst pins {
    A {dir input}
    X {dir output function "A" max_capacitance 0.30}
}
