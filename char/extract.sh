#!/usr/bin/env bash
# char/extract.sh CELL...   R+C extraction for characterization into $B/char/ext/CELL.spice
# CELL is one of ours (uxpadrow__x, from $B/mag/CELL.mag built by `make`) or a kit hd
# cell (sky130_fd_sc_hd__x: loaded in Magic from the kit's GDS, saved as .mag in
# $B/char/mag, then extracted by the same script, checks/extract.tcl rc).
set -eu
cd "$(dirname "$0")/.."
B=${B:-build}; B=$(realpath -m "$B")
PDK_ROOT=${PDK_ROOT:-/opt/pdk}; PDK=${PDK:-sky130A}
export PDK_ROOT PDK
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc"
mkdir -p "$B/char/ext" "$B/char/mag" "$B/char/log"
hd=()
for c in "$@"; do
    case $c in
    sky130_fd_sc_hd__*) [ -f "$B/char/mag/$c.mag" ] || hd+=("$c");;
    esac
done
if [ ${#hd[@]} -gt 0 ]; then
    $MAGIC char/hd_mag.tcl "$(IFS=,; echo "${hd[*]}")" "$B/char/mag" > "$B/char/log/hdmag.log" 2>&1
    for c in "${hd[@]}"; do
        [ -f "$B/char/mag/$c.mag" ] || { echo "char/extract.sh: $c not found in the kit GDS (see $B/char/log/hdmag.log)"; exit 1; }
    done
fi
for c in "$@"; do
    case $c in
    sky130_fd_sc_hd__*) mag=$B/char/mag/$c.mag;;
    *) [ -f "$B/mag/$c.mag" ] || { echo "char/extract.sh: no $B/mag/$c.mag (run make)"; exit 1; }
       # a private copy, so that Magic's .ext files stay out of $B/mag (the LVS checks use it)
       cp "$B/mag/$c.mag" "$B/char/mag/$c.mag"; mag=$B/char/mag/$c.mag;;
    esac
    echo "[extract rc] $c"
    # reproducible extraction (same netlist on every run: checks/extract_rc.sh says why)
    checks/extract_rc.sh "$mag" "$B/char/ext/$c.spice" > "$B/char/log/$c.ext.log" 2>&1 || true
    grep -qi "^\.subckt $c " "$B/char/ext/$c.spice" || { echo "char/extract.sh: extraction of $c failed (see $B/char/log/$c.ext.log)"; exit 1; }
done
