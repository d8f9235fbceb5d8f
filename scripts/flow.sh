#!/usr/bin/env bash
# The logic through the kit's stock OpenROAD flow: the stock Makefile under $FLOW_HOME with flow/config.mk as its
# design configuration, by default routed to the end (6_final: the routed database, its GDS and the final reports).
#
#     scripts/flow.sh [WORK_HOME [STEP]]   (default build/flow and finish; the flow's results/, logs/, reports/,
#                                          objects/ go to WORK_HOME)
#
# STEP is a target of the stock Makefile: finish, or a step's result, which the stock Makefile names by its path
# (place_gp_skip_io: the step 3_1_place_gp_skip_io's database, the flow's first global placement).
# FLOW_THREADS (default 2) is passed as NUM_CORES, OpenROAD's -threads. Exits non-zero when the flow stops.
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${1:-build/flow}"
step="${2:-finish}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set: the folder flow of the OpenROAD flow}"
test -f "$FLOW_HOME/Makefile" || { echo "flow.sh: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
case "$step" in
  finish) target=finish ;;
  place_gp_skip_io) target="$work/results/asap7/halswing/base/3_1_place_gp_skip_io.odb" ;;
  *) echo "flow.sh: no step $step (finish or place_gp_skip_io)" >&2; exit 1 ;;
esac
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    NUM_CORES="${FLOW_THREADS:-2}" "$target"
