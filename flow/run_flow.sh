#!/usr/bin/env bash
# SABRIT search logic through OpenROAD-flow-scripts
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

# Start from an empty work area
echo "flow: work area $work"
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow on two threads
# make runs from the work area because OpenRCX leaves a file in the current folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
	NUM_CORES=2 finish
echo "flow: finished"
