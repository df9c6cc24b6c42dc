#!/usr/bin/env bash
# tests/cases/tri_swapped_a_oe/run.sh lvs|sim
# The ebuf_8 with A and OE swapped (ebuf_8_swapped.tcl), built into build/:
#   lvs  netgen LVS against the schematic (must fail: LVS_FAIL)
#   sim  R+C extraction simulated at tt and ss 125 C against the Verilog model
#        (char/funccheck.tcl; must fail: FUNC_FAIL uxpadrow__ebuf_8)
set -eu
cd "$(dirname "$0")/../../.."
B=${B:-build}; B=$(realpath -m "$B")
src=tests/cases/tri_swapped_a_oe/ebuf_8_swapped.tcl
case $1 in
lvs) exec checks/case.sh lvs ebuf_8 "$src";;
sim)
    D=$B/tests/planted_tri_swapped_sim
    rm -rf "$D"; mkdir -p "$D/char/ext"
    magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
        template/build_cell.tcl "$(realpath $src)" "$D/cell" > "$D/build.log" 2>&1
    checks/extract_rc.sh "$D/cell/mag/uxpadrow__ebuf_8.mag" "$D/char/ext/uxpadrow__ebuf_8.spice" > "$D/extract.log" 2>&1 || true
    grep -qi "^\.subckt uxpadrow__ebuf_8 " "$D/char/ext/uxpadrow__ebuf_8.spice" || { echo "extraction failed: $D/extract.log"; exit 2; }
    B=$D exec tclsh char/funccheck.tcl verilog ebuf_8;;
*) echo "usage: $0 lvs|sim"; exit 2;;
esac
