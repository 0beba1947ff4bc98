#!/usr/bin/env bash
# Flow of the conversion control
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/sky130hd/adc_ctrl/base
logs=$work/logs/sky130hd/adc_ctrl/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      PROJECT_ROOT="$root" NUM_CORES=4)

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow through the final report
# yosys-abc writes its scratch files under TMPDIR, which must be a local folder.
echo "flow: synthesis to routing in $work"
if ! TMPDIR=/tmp "${orfs[@]}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# Time the routed design at both corners
echo "flow: timing the routed design"
if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/report_timing.tcl" > "$work/timing.log" 2>&1; then
  tail -n 30 "$work/timing.log"
  echo "flow: timing failed, see $work/timing.log" >&2
  exit 1
fi

# Print the figures
echo "flow: reading reports"
python3 "$root/python/flow_report.py" \
  --timing "$work/timing.log" \
  --route-log "$logs/5_2_route.log" \
  --netlist "$results/1_2_yosys.v" \
  --netlist "$results/6_final.v"
