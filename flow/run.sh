#!/bin/bash
# slicer_ctrl through the kit's stock OpenROAD flow, then its worst slack at the slow and fast Liberty
# corners with the SDC's 5% derate; prints route_violations, setup_slack_ns and hold_slack_ns
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/ihp-sg13g2/slicer_ctrl/base
logs=$work/logs/ihp-sg13g2/slicer_ctrl/base
lib=$flow_home/platforms/ihp-sg13g2/lib

rm -rf "$work"
mkdir -p "$work"

# abc hangs where TMPDIR is long
if ! TMPDIR=/tmp make -C "$work" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log"
  echo "the flow stopped (build/flow/flow.log)"
  exit 1
fi

violations=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$logs/5_2_route.json" | grep -o '[0-9]*$') || {
  echo "no count of routing violations in $logs/5_2_route.json"
  exit 1
}

cat >"$work/slack.tcl" <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $root/flow/slicer_ctrl.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
  foreach side {max min} {
    puts "slack \$corner \$side [sta::worst_slack -corner \$corner -\$side]"
  }
}
report_checks -path_delay min_max -group_path_count 3 -fields {slew cap}
TCL
openroad -threads 2 -no_init -exit "$work/slack.tcl" >"$work/slack.log" 2>&1 || {
  tail -20 "$work/slack.log"
  echo "the timing session stopped (build/flow/slack.log)"
  exit 1
}

slack() {
  awk -v corner="$1" -v side="$2" '$1 == "slack" && $2 == corner && $3 == side { print $4 * 1 }' "$work/slack.log"
}
setup_slow=$(slack slow max)
setup_fast=$(slack fast max)
hold_slow=$(slack slow min)
hold_fast=$(slack fast min)
for value in "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"; do
  [[ $value =~ ^-?[0-9.e+-]+$ ]] || { echo "a slack is missing from build/flow/slack.log"; exit 1; }
done

echo "setup slack: slow $setup_slow ns, fast $setup_fast ns; hold slack: slow $hold_slow ns, fast $hold_fast ns"
echo "route_violations = $violations"
echo "setup_slack_ns = $(awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print (a < b ? a : b) }')"
echo "hold_slack_ns = $(awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print (a < b ? a : b) }')"
