#!/usr/bin/env bash
# ==============================================================================
# run.sh               calibration logic through the stock OpenROAD flow
# ==============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${FLOW_CORES:-2}

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "run.sh: FLOW_HOME does not hold the stock flow" >&2
    exit 1
fi

# A stale result would be taken up by make, so every run starts empty. make
# runs in FLOW_HOME, so the folder is made absolute first.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish
