#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME unset}" "${PDK_ROOT:?PDK_ROOT unset}"

# RUN FOLDER
rm -rf "$work"
mkdir -p "$work"

# FLOW
# Yosys's abc hangs where TMPDIR is long, so it gets /tmp. At most two threads, because the benches share CI's cores.
cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" all
