#!/usr/bin/env bash
# The logic through the kit's stock OpenROAD flow: the stock Makefile under $FLOW_HOME with flow/config.mk as its
# design configuration, routed to the end (6_final: the routed database, its GDS and the final reports).
#
#     scripts/flow.sh [WORK_HOME]     (default build/flow; the flow's results/, logs/, reports/, objects/ go there)
#
# FLOW_THREADS (default 2) is passed as NUM_CORES, OpenROAD's -threads. Exits non-zero when the flow stops.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set: the folder flow of the OpenROAD flow}"
test -f "$FLOW_HOME/Makefile" || { echo "flow.sh: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    NUM_CORES="${FLOW_THREADS:-2}" finish
