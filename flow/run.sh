#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
platform=$FLOW_HOME/platforms/ihp-sg13g2

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# flow
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/autotune/base
logs=$work/logs/ihp-sg13g2/autotune/base
reports=$work/reports/ihp-sg13g2/autotune/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "the flow left no $file" >&2; exit 1; }
done

# timing, electrical rules and antennas of the routed design
cat > timing.tcl <<TCL
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# sta::max_fanout_violation_count crashes in this build, so the violators are counted from the report
puts "electrical rules"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical rules end"
foreach corner {slow fast} {
  set scene [sta::find_scene \$corner]
  puts "slack \$corner setup [expr {1e9 * [sta::worst_slack_scene \$scene max]}]"
  puts "slack \$corner hold [expr {1e9 * [sta::worst_slack_scene \$scene min]}]"
  report_checks -path_delay min_max -corner \$corner -format end
}
puts "antenna violations [check_antennas]"
TCL
if ! openroad -no_init -exit timing.tcl > timing.log 2>&1; then
  tail -n 20 timing.log >&2
  echo "timing of the routed design failed, see $work/timing.log" >&2
  exit 1
fi

python3 - timing.log "$logs/5_2_route.log" "$reports/5_route_drc.rpt" <<'PY'
import re
import sys

timing, route, drc = (open(name).read() for name in sys.argv[1:])
slack = {(corner, kind): float(value) for corner, kind, value in re.findall(r"^slack (slow|fast) (setup|hold) (\S+)$", timing, re.M)}
electrical = re.findall(r"^electrical rules$(.*?)^electrical rules end$", timing, re.M | re.S)
antennas = re.findall(r"^antenna violations (\d+)$", timing, re.M)
routed = re.findall(r"Number of violations = (\d+)", route)
if len(slack) != 4 or len(electrical) != 1 or len(antennas) != 1 or not routed:
    sys.exit("a slack, a violation count or the router's last count is missing")
left = max(int(routed[-1]), len(re.findall(r"^\s*violation type", drc, re.M)))
print(f"setup_slack_ns = {min(slack['slow', 'setup'], slack['fast', 'setup']):.4f}")
print(f"hold_slack_ns = {min(slack['slow', 'hold'], slack['fast', 'hold']):.4f}")
print(f"violations = {left + electrical[0].count('(VIOLATED)') + int(antennas[0])}")
PY
