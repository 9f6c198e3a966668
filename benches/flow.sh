#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit

die() { echo "flow: FAIL: $*" >&2; exit 1; }

root=$(pwd)
config="$root/flow/ctrl/config.mk"
sdc="$root/flow/ctrl/constraint.sdc"
report_tcl="$root/flow/ctrl/report.tcl"
mapped="$root/rtl/gen/okaphase_ctrl_mapped.v"

# TOOLS AND INPUTS
for tool in make timeout openroad yosys klayout awk; do
  command -v "$tool" >/dev/null 2>&1 || die "tool '$tool' not found on PATH"
done
[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[ -f "$FLOW_HOME/Makefile" ] || die "no $FLOW_HOME/Makefile"
for file in "$config" "$sdc" "$report_tcl" "$mapped"; do
  [ -f "$file" ] || die "missing $file"
done
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
declare -A liberty=(
  [slow]="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib"
  [fast]="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"
)
for corner in slow fast; do
  [ -f "${liberty[$corner]}" ] || die "missing Liberty ${liberty[$corner]}"
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/flow"
else
  work=$(TMPDIR=/tmp mktemp -d /tmp/ctrl_flow.XXXXXX)
fi
rm -rf "$work"
mkdir -p "$work"

# FLOW
# A run takes about two minutes, so 25 minutes means a hung step.
start=$(date +%s)
rc=0
(cd "$work" && TMPDIR=/tmp timeout 1500 make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 >"$work/make.log" 2>&1) || rc=$?
if [ "$rc" = 124 ]; then
  die "the flow timed out after 1500 s (log: $work/make.log)"
elif [ "$rc" != 0 ]; then
  tail -30 "$work/make.log" >&2
  die "the flow failed with exit $rc (log: $work/make.log)"
fi
echo "flow: ORFS ran in $(( $(date +%s) - start )) s in $work" >&2

results="$work/results/sky130hd/ctrl/base"
logs="$work/logs/sky130hd/ctrl/base"
reports="$work/reports/sky130hd/ctrl/base"
for file in "$results/1_2_yosys.v" "$results/6_final.odb" "$results/6_final.v" \
    "$results/6_final.spef" "$results/6_final.gds" "$logs/5_2_route.log"; do
  [ -s "$file" ] || die "missing or empty $file"
done
[ -f "$reports/5_route_drc.rpt" ] || die "missing $reports/5_route_drc.rpt"
cmp -s "$mapped" "$results/1_2_yosys.v" || die "the flow did not start from $mapped"

# ROUTING DRC
drc=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drc" ] || die "no final violation count in $logs/5_2_route.log"
[ "$drc" = 0 ] || die "$drc routing DRC violations after detailed routing"
[ ! -s "$reports/5_route_drc.rpt" ] || die "the router's DRC report is not empty: $reports/5_route_drc.rpt"

# CELLS
count_cells() {
  awk '/^ *sky130_fd_sc_hd__[a-z0-9_]+ +[^ ]+ *\(/ { n++ } END { print n + 0 }' "$1"
}
cells=$(count_cells "$results/6_final.v")
[ "$cells" -gt 0 ] || die "no cells in $results/6_final.v"
echo "flow: $cells cells in 6_final.v, $(count_cells "$mapped") in the mapped netlist" >&2

# TIMING AND ELECTRICAL, ONE CORNER AT A TIME
section() {
  grep -qx "@@ $2" "$1" || die "no section '$2' in $1"
  awk -v name="$2" '$0 == "@@ " name { inside = 1; next } $0 == "@@ end" { inside = 0 } inside' "$1"
}

# The section must be one line of the given form; prints its number
value() {
  local text
  text=$(section "$1" "$2")
  [ "$(printf '%s\n' "$text" | wc -l)" = 1 ] || die "section '$2' of $1 is not one line"
  printf '%s\n' "$text" | sed -n "s/^$3 \(-\?[0-9][0-9.]*\)$4\$/\1/p" | grep . \
    || die "unparsed section '$2' of $1: $text"
}

setup=""
hold=""
electrical=0
area=""
for corner in slow fast; do
  figures="$work/sta_$corner.txt"
  log="$work/sta_$corner.log"
  FLOW_RESULTS="$results" FLOW_LIBERTY="${liberty[$corner]}" FLOW_SDC="$sdc" FLOW_FIGURES="$figures" \
    timeout 600 openroad -exit -no_init "$report_tcl" >"$log" 2>&1 \
    || { tail -20 "$log" >&2; die "OpenSTA failed at the $corner corner (log: $log)"; }
  [ -s "$figures" ] || die "no figures from the $corner corner (log: $log)"
  ! grep -q "^\(\[ERROR\|Error\)" "$log" || die "errors in $log"

  unconstrained=$(section "$figures" check_setup)
  [ -z "$unconstrained" ] || { echo "$unconstrained" >&2; die "check_setup is not clean at the $corner corner"; }

  setup_slack=$(value "$figures" setup_slack "worst slack max" "")
  setup_tns=$(value "$figures" setup_tns "tns max" "")
  hold_slack=$(value "$figures" hold_slack "worst slack min" "")
  hold_tns=$(value "$figures" hold_tns "tns min" "")
  area=$(value "$figures" area "Design area" " um^2 [0-9]*% utilization\\.")
  setup=$(awk -v a="$setup_slack" -v b="$setup" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
  hold=$(awk -v a="$hold_slack" -v b="$hold" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')

  # Every line of the violators' report is a heading, a rule or a violation
  count=$(section "$figures" electrical | awk '
    /^$/ || /^max (slew|capacitance|fanout)$/ || /^Pin +Limit +[A-Za-z]+ +Slack$/ || /^-+$/ { next }
    /\(VIOLATED\)$/ { n++; next }
    { bad = 1; print "unparsed: " $0 > "/dev/stderr" }
    END { if (bad) exit 1; print n + 0 }') || die "unparsed line in the $corner corner's electrical report"
  electrical=$(( electrical > count ? electrical : count ))

  echo "flow: $corner corner: setup slack $setup_slack ns (TNS $setup_tns), hold slack $hold_slack ns" \
    "(TNS $hold_tns), $count slew, capacitance or fanout violations" >&2

  # The worst STROBE-to-output delay (from the rise edge) and pins-to-latch-D delay (from the pin)
  path_delay() {
    section "$figures" "$1" | awk -v ref="$2" '
      index($0, ref) && start == "" { start = $2 }
      / data arrival time$/ && arrival == "" { arrival = $1 }
      /^Endpoint: / { end = $2 }
      END { if (start == "" || arrival == "") exit 1; printf "%.4f ns (to %s)\n", arrival - start, end }'
  }
  s2o=$(path_delay strobe_to_output "clock strobe (rise edge)") || die "unparsed strobe_to_output at $corner"
  i2d=$(path_delay input_to_latch "input external delay") || die "unparsed input_to_latch at $corner"
  echo "flow: $corner corner: STROBE to output $s2o, control pins to latch D $i2d" >&2
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "electrical_violations = $electrical"
echo "area_um2 = $area"
