#!/usr/bin/env bash
# checks/esd/extract_rc.sh CELL.mag OUT.spice
# Magic R+C extraction (checks/extract.tcl ... rc, through the reproducible
# checks/extract_rc.sh) of one cell for the ESD benches.
set -eu
mag=$(readlink -f "$1") out=$(readlink -m "$2")
here=$(cd "$(dirname "$0")/.." && pwd)
cell=$(basename "$mag" .mag)
"$here/extract_rc.sh" "$mag" "$out" 2>/dev/null || true
if ! grep -q "^\.subckt $cell " "$out" 2>/dev/null; then
    echo "ESD_FAIL $cell R+C extraction failed: see ${out%.spice}.ext.log"; exit 1
fi
echo "extracted $cell (R+C) -> $out"
