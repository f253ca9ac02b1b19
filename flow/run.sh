#!/usr/bin/env bash
# mpclk logic through the stock OpenROAD flow, timed at slow and fast

set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
case "$work" in /*) ;; *) work=$root/$work ;; esac
export TMPDIR=/tmp
# Four threads for the router: the same routed figures as two (setup 1.6622 ns, hold 0.0196 ns, 173 items), and a
# shorter route when the faults' flow runs on an otherwise idle machine
export NUM_CORES=${NUM_CORES:-4}

fail() {
  echo "flow bench failed: $1" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" MPCLK_ROOT="$root")
results=$work/results/asap7/mpclk_logic/base
reports=$work/reports/asap7/mpclk_logic/base
logs=$work/logs/asap7/mpclk_logic/base
rm -rf "$work"
mkdir -p "$work"

# Synthesis to routed layout (the flow's make lvs fails as installed and is not run)
echo "flow: synthesis, floorplan, placement, clock tree, routing in $work"
"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; fail "the stock flow"; }
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] || fail "no routed database or parasitics"

# The kit's design-rule deck on the routed layout
echo "flow: KLayout design-rule check"
"${orfs[@]}" drc > "$work/drc.log" 2>&1 || { tail -20 "$work/drc.log"; fail "the design-rule check"; }
[ -f "$reports/6_drc.lyrdb" ] || fail "no design-rule report"
drc_items=$(grep -c "<item>" "$reports/6_drc.lyrdb" || true)
drc_top=$(grep -c "<cell>mpclk_logic</cell>" "$reports/6_drc.lyrdb" || true)

# Detailed router's own markers
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route report"
route_line=$(grep "Number of violations = " "$logs/5_2_route.log" | tail -1)
[[ $route_line =~ Number\ of\ violations\ =\ ([0-9]+) ]] || fail "no violation count in the route log"
route_violations=${BASH_REMATCH[1]}

# Timing, electrical checks, area and power, one library corner at a time
for corner in slow fast; do
  libs=$("${orfs[@]}" -s "print-${corner^^}_LIB_FILES" | sed "s/^${corner^^}_LIB_FILES: //")
  [ -n "$libs" ] || fail "no $corner Liberty files"
  MPCLK_ROOT=$root FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBS=$libs \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 \
    || { tail -20 "$work/report_$corner.log"; fail "timing at $corner"; }
  grep -E "^[a-z0-9_]+ = " "$work/report_$corner.log"
done
grep -h -E "^[a-z0-9_]+ = " "$work/report_slow.log" "$work/report_fast.log" > "$work/figures.txt"

figure() {
  local value
  value=$(awk -v key="$1" '$1 == key && $2 == "=" { print $3 }' "$work/figures.txt")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no figure $1"
  echo "$value"
}

setup_slow=$(figure setup_slack_slow_ns)
setup_fast=$(figure setup_slack_fast_ns)
hold_slow=$(figure hold_slack_slow_ns)
hold_fast=$(figure hold_slack_fast_ns)
electrical=0
for corner in slow fast; do
  for check in slew capacitance fanout; do
    electrical=$((electrical + $(figure "${check}_violations_$corner")))
  done
done
antennas=$(figure antenna_violations)

echo "route_violations = $route_violations"
echo "electrical_violations = $electrical"
echo "drc_items_routing = $drc_top"
echo "drc_items_in_kit_cells = $((drc_items - drc_top))"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { print "setup_slack_ns = " (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { print "hold_slack_ns = " (a < b ? a : b) }'
echo "violations = $((route_violations + antennas + electrical + drc_items))"

# CPU time of this bench and its children
times > "$work/times.log"
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/);
               printf "cpu_min = %.3f\n", (u[1] * 60 + u[2] + s[1] * 60 + s[2]) / 60 }' "$work/times.log"
