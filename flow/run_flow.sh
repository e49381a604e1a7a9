#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  encoder through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

: "${FLOW_HOME:?run_flow: FLOW_HOME is unset}"
for tool in make openroad yosys klayout; do
    command -v "$tool" >/dev/null || { echo "run_flow: $tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc hangs when TMPDIR is long.
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1 || { tail -n 40 flow.log >&2; exit 1; }
