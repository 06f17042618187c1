#!/usr/bin/env bash
# Run OpenROAD-flow-scripts on the register bank: flow.sh WORK RTL LEF [TARGET]
set -euo pipefail
work=$1 rtl=$2 lef=$3 target=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$work"
exec make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/block/config.mk" \
  WIDEDRIVE_ROOT="$root" BLOCK_RTL="$rtl" BLOCK_LEF="$lef" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-$(nproc)}" $target
