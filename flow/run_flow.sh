#!/usr/bin/env bash
# Stock OpenROAD flow on cenrad_ctrl, then its slack and routing figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# a fresh run each time, never in FLOW_HOME
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

# The stock flow must not join the job server of a make that calls us (make check runs
# the sign-off under make -j 2): there its top-level rules race, and 2_1_floorplan.sdc
# was reported as having no rule.
unset MAKEFLAGS MFLAGS MAKELEVEL

# One thread by default, since signoff counts the flow as one job beside the
# simulations. FLOW_CORES gives it more.
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        CENRAD_ROOT="$root" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-1}" > flow.log 2>&1; then
    tail -40 flow.log >&2
    echo "flow: make failed, see $work/flow.log" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$work"
