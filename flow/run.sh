#!/usr/bin/env bash
# sram_ctrl through the stock OpenROAD flow; everything lands in build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

rm -rf "$work"
mkdir -p "$work"

# The flow writes a few files into its working folder, so it runs in ours.
# One thread, because placement and repair with more gave another netlist.
cd "$work"
status=0
# The flow's own scripts read YAML, which Debian's Python has (python3-yaml).
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 PYTHON_EXE=/usr/bin/python3 finish > flow.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
  echo "flow failed (exit $status), last lines of $work/flow.log:"
  tail -n 20 flow.log
fi
exit $status
