#!/usr/bin/env bash
# Runs the stock OpenROAD flow on purtick_logic, from scratch, into build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow/run.sh: FLOW_HOME must point at the OpenROAD flow scripts" >&2
    exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
    echo "flow/run.sh: PDK_ROOT must hold sky130A" >&2
    exit 1
fi

# The flow writes a few files into its working folder, so it runs inside build/flow.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 \
    | tee "$work/make.log"
