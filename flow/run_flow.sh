#!/usr/bin/env bash
# grove_seq through the stock ORFS flow, from a clean work folder
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

rm -rf "$work"
mkdir -p "$work"

# ORFS runs inside FLOW_HOME, so every path it gets is absolute
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" \
    WORK_HOME="$work" FLOW_VARIANT=base finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "ORFS stopped (see build/flow/flow.log)" >&2
  exit 1
fi
