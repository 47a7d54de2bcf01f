#!/usr/bin/env bash
# Control logic through the OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
export TMPDIR=/tmp

# Start a whole run from an empty folder unless a flow target is named
if [ $# -eq 0 ]; then
  rm -rf "$work"
  set -- finish
fi
mkdir -p "$work"
cd "$work"

echo "flow: make $* in $work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
