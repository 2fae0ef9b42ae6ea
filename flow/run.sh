#!/bin/bash
# the stock flow on the logic through routing and its final report, then the
# figures; OUTPUT defaults to $SIGNOFF_DIR under signoff, else build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
output=${1:-${SIGNOFF_DIR:-$root/build/flow}}
rtl=$(realpath "${LOGIC_RTL:-$root/rtl/thirlo_logic.sv}")
mkdir -p "$output"
output=$(realpath "$output")
cd "$output"
rm -rf logs objects reports results
# one thread, so the run is one core
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$output" LOGIC_RTL="$rtl" NUM_CORES=1 finish > flow.log 2>&1 \
  || { tail -30 flow.log >&2; echo "flow: the stock flow failed, see $output/flow.log" >&2; exit 1; }
cd "$root"
python3 -m thirlo.flow figures "$output"
