#!/usr/bin/env bash
# Runs the control logic through OpenROAD-flow-scripts into a run folder: flow/run.sh RUN
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: flow/run.sh RUN" >&2; exit 1; }
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow/run.sh: FLOW_HOME names no flow" >&2; exit 1; }
mkdir -p "$1"
run=$(cd "$1" && pwd)
case $run/ in
    "$(cd "$FLOW_HOME/.." && pwd)"/*) echo "flow/run.sh: the run folder must lie outside the flow's install" >&2; exit 1 ;;
esac

# Yosys's abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# The flow's make does not follow config.mk, so every run starts afresh.
cd "$run"
rm -rf logs objects reports results
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$run" finish
