#!/usr/bin/env bash
# Stage logic through the OpenROAD flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}/orfs")
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)
results=$work/results/sky130hd/mdac_logic/base

# Start from an empty folder, so that no earlier result is reused
rm -rf "$work"
mkdir -p "$work"

# Synthesise, place and route
echo "flow: running ORFS in $work"
start=$(date +%s)
if ! "${flow[@]}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: ORFS failed, see $work/flow.log"
  exit 1
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the routed block with one library loaded at a time
reports=()
for corner in slow slow_hot fast; do
  variable=${corner^^}_LIB_FILES
  lib=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [[ -f $lib ]] || { echo "flow: no library in $variable"; exit 1; }
  echo "flow: timing the $corner corner on $(basename "$lib")"
  CORNER_LIB=$lib RESULTS_DIR=$results SDC_FILE=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.rpt" 2>&1
  reports+=("$corner=$work/sta_$corner.rpt")
done

# Print the worst slack over the libraries and the routing violations
python3 -m mazstage.flow_report --route "$work/logs/sky130hd/mdac_logic/base/5_2_route.log" "${reports[@]}"
