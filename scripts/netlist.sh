#!/usr/bin/env bash
# Netlists xschem leaf schematics to SPICE, headless: scripts/netlist.sh OUTDIR CELL.sch [CELL.sch ...]
# Each netlist keeps its top .subckt commented as **.subckt, the form signoff reads. A run counts as good only if
# xschem exits 0 AND the file it wrote holds the cell's subcircuit line AND no device of it is missing. What xschem
# 3.4.7 (this machine's) does: it exits 0 on every good run (the twelve leaves, HOME an empty folder or not, stdin
# closed); it exits 1 when the schematic, the rc file or a usable HOME is missing; it exits 0 but writes
# "* NAME - SYMBOL IS MISSING !!!!" in place of a device whose symbol it does not find, and exits 0 writing nothing
# when it cannot write to the output folder. Any other exit code is a failure too.
set -euo pipefail
out=$1; shift
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
for sch in "$@"; do
  cell=$(basename "$sch" .sch)
  log="$out/$cell.xschem.log"
  rm -f "$out/$cell.spice"
  if xschem --rcfile "$root/xschem/xschemrc" --tcl 'set undo_type memory' -n -s -q -x -o "$out" -N "$cell.spice" \
    "$sch" >"$log" 2>&1; then rc=0; else rc=$?; fi
  if [ "$rc" -ne 0 ]; then
    echo "netlist.sh: xschem exited $rc on $sch, where a good run exits 0 (see $log)" >&2
    exit 1
  fi
  if ! grep -q "^\*\*\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
    echo "netlist.sh: xschem wrote no subcircuit $cell from $sch (see $log)" >&2
    exit 1
  fi
  if grep -q "IS MISSING" "$out/$cell.spice"; then
    echo "netlist.sh: $sch: xschem found no symbol for: $(grep 'IS MISSING' "$out/$cell.spice" | tr -s ' *!' ' ')" >&2
    exit 1
  fi
done
