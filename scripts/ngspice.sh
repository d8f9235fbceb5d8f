#!/usr/bin/env bash
# Runs one ngspice deck in batch mode with the kit's BSIM-CMG OSDI model loaded and one thread:
# scripts/ngspice.sh DECK [LOG]. The deck includes the model card and cells it needs.
# ASAP7 runs can abort with exit code 0, so the log is scanned and any error line fails the run.
set -euo pipefail
deck=$1; log=${2:-${deck%.*}.log}
init=$(mktemp -d)
trap 'rm -rf "$init"' EXIT
printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$PDK_ROOT" >"$init/.spiceinit"
SPICE_USERINIT_DIR=$init ngspice -b "$deck" >"$log" 2>&1 || { echo "ngspice failed: $log" >&2; tail -20 "$log" >&2; exit 1; }
if grep -Eq '^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector' "$log"; then
  echo "ngspice reported an error: $log" >&2; grep -E '^\s*(Error|ERROR|Fatal)\b|Timestep too small|aborted|no such vector' "$log" | head -5 >&2; exit 1
fi
