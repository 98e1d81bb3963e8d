#!/usr/bin/env bash
# Decimator physical flow
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run_flow.sh WORK_FOLDER" >&2
  exit 2
fi

# Check the kit and the tools
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Resolve the paths
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work_home=$(cd "$1" && pwd)
echo "flow: sdm_cic on sky130hd into $work_home"

# Run the stock flow on two cores. The caller's make variables are dropped so that a call from the
# project's Makefile cannot override the flow's own.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work_home" \
  NUM_CORES=2 \
  finish
echo "flow: finished"
