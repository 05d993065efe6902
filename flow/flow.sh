#!/usr/bin/env bash
# ladse_ctrl through the stock OpenROAD flow, then its checks
set -euo pipefail

# paths: everything under build/flow
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# run: the flow from a clean folder, RTL to routed and filled
rm -rf "$WORK"
mkdir -p "$WORK"
if ! (cd "$WORK" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME=. > make.log 2>&1); then
  tail -40 "$WORK/make.log" >&2
  echo "flow: the stock flow failed (build/flow/make.log)" >&2
  exit 1
fi

# check: timing at slow and fast, routing violations, power routed against synthesis
cd "$ROOT"
PYTHONPATH=$ROOT/python python3 -m ladse.flow "$WORK"
