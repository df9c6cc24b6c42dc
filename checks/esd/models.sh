#!/usr/bin/env bash
# checks/esd/models.sh: the ESD benches' diode models and netlist preparation.
# Sourced by checks/esd/run.sh (functions bench_models, prep); also run by the
# characterization bench (char/char.tcl) for cells whose extraction holds kit diodes:
#   checks/esd/models.sh models OUT.spice      write the bench copies of pd2nw/pw2nd
#   checks/esd/models.sh prep IN.spice OUT.spice   rescale diode area/perim, rename models
# `make test` checks the bench copies against the kit's cards (esd-models-*).
PDK_ROOT=${PDK_ROOT:-/opt/pdk} PDK=${PDK:-sky130A}
MODELS=$PDK_ROOT/$PDK/libs.tech/combined/continuous/models_diodes.spice

# ---- bench diode models ----------------------------------------------------
# Copies of the kit's pd2nw/pw2nd subcircuits, renamed, with two changes made by
# this script (MODE models compares them with the kit's: DC current and capacitance):
#   rs = 0      the kit's rs = rs_int (6e-10 / 9.81e-10) comes out as ~1e-10 ohm in
#               ngspice (area in um2): no electrical effect, but a 1e10 S conductance
#               that stops transients ("timestep too small") and puts +-1e-6 A of
#               round-off into every supply current
#   cjsw -> C   the sidewall depletion capacitance is taken out of the junction and put
#               back as a linear capacitor of its zero-bias value (cjsw x perim): with
#               the kit's sidewall parameters ngspice stalls where the junction crosses
#               fcs*php in forward bias.  pw2nd: mjsw = 0.0009, exact; pd2nw: mjsw = 0.30,
#               the zero-bias value overstates its sidewall part under reverse bias
bench_models() {
    local out=$1
    awk -v M="$MODELS" '
    function grab(name, new,   l, inb, rs, sw, expr, n, i, L) {
        inb = 0; rs = 0; sw = 0; n = 0
        while ((getline l < M) > 0) {
            if (l ~ "^\\.subckt +" name " ") inb = 1
            if (!inb) continue
            if (l ~ /^\+ rs = \{rs_int\}/) { l = "+ rs = 0"; rs++ }
            if (l ~ /^\+ cjsw = \{.*\}$/) { expr = l; sub(/^\+ cjsw = \{/, "", expr); sub(/\}$/, "", expr); l = "+ cjsw = 0"; sw++ }
            gsub(name, new, l)
            L[++n] = l
            if (l ~ "^\\.ends") break
        }
        close(M)
        if (rs != 1 || sw != 1) { print "bench_models: " name " not as expected" > "/dev/stderr"; exit 1 }
        for (i = 1; i <= n; i++) {
            print L[i]
            if (L[i] ~ "^D" new " a c ") print "C" new "_sw a c {" expr "*perim}"
        }
    }
    BEGIN {
        print "* ESD bench copies of the kit diode models (checks/esd/models.sh bench_models)"
        grab("sky130_fd_pr__diode_pd2nw_05v5", "uxp_esd_pd2nw")
        grab("sky130_fd_pr__diode_pw2nd_05v5", "uxp_esd_pw2nd")
    }' > "$out"
}
# Extracted netlist for simulation: diode area/perim from Magic's units (um2 x 1e12,
# um x 1e6) to um2/um (the kit's model scale); bench model names.
prep() {
    awk '{
        for (i = 1; i <= NF; i++) {
            if ($i ~ /^area=/) { split($i, a, "="); $i = "area=" a[2] / 1e12 }
            if ($i ~ /^perim=/) { split($i, a, "="); $i = "perim=" a[2] / 1e6 }
        }
        sub(/sky130_fd_pr__diode_pd2nw_05v5/, "uxp_esd_pd2nw")
        sub(/sky130_fd_pr__diode_pw2nd_05v5/, "uxp_esd_pw2nd")
        print }' "$1" > "$2"
}
# run as a command (not sourced)
if [ "${BASH_SOURCE[0]}" = "$0" ]; then
    set -eu
    case ${1:-} in
    models) bench_models "$2";;
    prep) prep "$2" "$3";;
    *) echo "usage: checks/esd/models.sh models OUT | prep IN OUT" >&2; exit 2;;
    esac
fi
