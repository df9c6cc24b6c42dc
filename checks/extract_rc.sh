#!/usr/bin/env bash
# checks/extract_rc.sh CELL.mag OUT.spice: Magic R+C extraction (checks/extract.tcl rc)
# that gives the same netlist on every run and from every checkout.
#
# Why: Magic walks some hash tables keyed by memory addresses, so the order in which
# it sums coupling capacitances (and so their last digits, and the netlist's line
# order) changes from run to run; the Liberty tables built on the netlist then differ
# in their fifth digit and `make char` would not be reproducible.  With address-space
# randomization off (setarch -R), the same files at the same paths and the same
# environment, Magic's allocations, and so its results, repeat exactly.  So the run
# happens in a folder of fixed name length (/tmp/uxpadrow-extract/<cell>.<slot>, slot
# 0-9 taken with mkdir, so concurrent runs never share one) with copies of the layout
# and the script, an empty environment but for the kit's variables, and a fixed PATH.
set -eu
mag=$(readlink -f "$1"); out=$(readlink -m "$2")
rm -f "$out"   # never leave an earlier netlist behind a failed run
here=$(cd "$(dirname "$0")" && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}; PDK=${PDK:-sky130A}
cell=$(basename "$mag" .mag)
mkdir -p /tmp/uxpadrow-extract
w=""
for try in $(seq 600); do
    for slot in 0 1 2 3 4 5 6 7 8 9; do
        if mkdir "/tmp/uxpadrow-extract/$cell.$slot" 2>/dev/null; then w=/tmp/uxpadrow-extract/$cell.$slot; break 2; fi
    done
    sleep 1
done
[ -n "$w" ] || { echo "extract_rc: no free work folder for $cell in /tmp/uxpadrow-extract" >&2; exit 1; }
trap 'rm -rf "$w"' EXIT
cp "$mag" "$w/$cell.mag"
cp "$here/extract.tcl" "$w/extract.tcl"
magic_bin=$(command -v magic)
( cd "$w" && env -i HOME="$w" PATH="$(dirname "$magic_bin"):/usr/local/bin:/usr/bin:/bin" \
      PDK_ROOT="$PDK_ROOT" PDK="$PDK" TMPDIR="$w" \
      setarch "$(uname -m)" -R magic -dnull -noconsole -rcfile "$PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc" \
      extract.tcl "$w/$cell.mag" "$w/out/$cell.spice" rc > "$w/extract.log" 2>&1 ) || true
if [ ! -s "$w/out/$cell.spice" ]; then
    echo "extract_rc: extraction of $cell failed (see $w/extract.log)" >&2; exit 1
fi
mkdir -p "$(dirname "$out")"
cp "$w/out/$cell.spice" "$out"
cp "$w/extract.log" "${out%.spice}.ext.log"
