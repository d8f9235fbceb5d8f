#!/usr/bin/env bash
# Netlists xschem leaf schematics to SPICE, headless: scripts/netlist.sh OUTDIR CELL.sch [CELL.sch ...]
# Each netlist keeps its top .subckt commented as **.subckt, the form signoff reads. xschem's exit code is not
# a verdict (it was 10 on good runs), so each written file is checked for its subcircuit line instead.
set -euo pipefail
out=$1; shift
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
for sch in "$@"; do
  cell=$(basename "$sch" .sch)
  rm -f "$out/$cell.spice"
  xschem --rcfile "$root/xschem/xschemrc" --tcl 'set undo_type memory' -n -s -q -x -o "$out" -N "$cell.spice" "$sch" \
    >"$out/$cell.xschem.log" 2>&1 || true
  if ! grep -q "^\*\*\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
    echo "netlist.sh: xschem wrote no subcircuit $cell from $sch (see $out/$cell.xschem.log)" >&2
    exit 1
  fi
done
