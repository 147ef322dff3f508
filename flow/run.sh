#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export FLOW_HOME

# every run starts from an empty work area, so a changed setting is never skipped by make
rm -rf "$root/build/flow"
mkdir -p "$root/build/flow"
# some steps drop files in the current folder
cd "$root/build/flow"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$root/build/flow" \
  NUM_CORES=2
