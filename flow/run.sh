#!/usr/bin/env bash
# Stock flow run of the LMS logic
set -euo pipefail

cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
work=$(realpath -m "${LMS_FLOW_WORK:-build/flow}")

# Start from an empty run
mkdir -p "$work"
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

echo "run.sh: flow of lms_logic in $work" >&2
start=$SECONDS
make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
echo "run.sh: flow done in $((SECONDS - start)) s" >&2
