#!/bin/sh
# The qualifier from Verilog to GDS through the stock OpenROAD flow on sky130hd,
# then its final figures at the slow and fast corners:
#   violations = N       detailed-route DRC after the last iteration, antenna
#                        nets after routing, KLayout's DRC on the final GDS,
#                        and at each corner the setup, hold (recovery and
#                        removal too), slew, capacitance and fanout violations
#                        of the final netlist
#   setup_slack_ns = X   worst of the two corners
#   hold_slack_ns = Y    worst of the two corners
# Any failure, timeout or unreadable report exits non-zero with no figure.
# Usage: sh flow/qualifier.sh, from the project's root. The flow works in
# $SIGNOFF_DIR/orfs under the sign-off, or else in a fresh folder under /tmp.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Yosys's abc hangs where TMPDIR is long and TERM unset
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/orfs"
  rm -rf "$work"
  mkdir -p "$work"
else
  work=$(mktemp -d /tmp/qualifier-flow.XXXXXX)
fi
echo "qualifier: flow in $work" >&2

fail() {
  echo "qualifier: $*" >&2
  exit 1
}

# stock flow, then its own KLayout DRC
flow() {
  timeout "$1" make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$2" \
    >"$work/make_$2.log" 2>&1 || {
    status=$?
    tail -20 "$work/make_$2.log" >&2
    fail "make $2 failed or timed out (exit $status), see $work/make_$2.log"
  }
}
flow 900 finish
flow 300 drc

results="$work/results/sky130hd/qualifier/base"
logs="$work/logs/sky130hd/qualifier/base"
reports="$work/reports/sky130hd/qualifier/base"
[ -s "$results/6_final.odb" ] || fail "the flow wrote no 6_final.odb"
[ -s "$results/6_final.gds" ] || fail "the flow wrote no 6_final.gds"

tclsh "$root/flow/qualifier_drc.tcl" "$logs" "$reports" >"$work/drc.txt" ||
  fail "DRC reports unreadable"

# one session for each corner, on the flow's own Liberty, slow with maximum RC
# and fast with minimum
setting() {
  make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" "print-$1" | sed -n "s/^$1: //p"
}
rules="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
: >"$work/timing.txt"
for corner in slow fast; do
  case $corner in
    slow) lib=$(setting SLOW_LIB_FILES); rc=$rules.max.calibre ;;
    fast) lib=$(setting FAST_LIB_FILES); rc=$rules.min.calibre ;;
  esac
  [ -f "$lib" ] || fail "no single Liberty file for $corner: '$lib'"
  QUALIFIER_CORNER=$corner QUALIFIER_ODB="$results/6_final.odb" \
    QUALIFIER_LIB=$lib QUALIFIER_RULES=$rc QUALIFIER_SDC="$root/flow/qualifier.sdc" \
    timeout 300 openroad -no_init -exit "$root/flow/qualifier_timing.tcl" \
    >"$work/timing_$corner.log" 2>&1 || {
    tail -20 "$work/timing_$corner.log" >&2
    fail "timing at $corner failed, see $work/timing_$corner.log"
  }
  grep "^$corner " "$work/timing_$corner.log" >>"$work/timing.txt" || true
done

# Each of the nine expected lines must appear once with a number; the
# figures print only when all do.
cat "$work/drc.txt" "$work/timing.txt" | awk '
  function number(text) { return text ~ /^-?[0-9]+(\.[0-9]+)?$/ }
  NF == 3 && number($3) { seen[$1 " " $2]++; value[$1 " " $2] = $3 + 0; next }
  { bad = bad " [" $0 "]" }
  END {
    split("route drc|route antenna|final drc|slow setup_slack_ns|slow hold_slack_ns|slow violations|fast setup_slack_ns|fast hold_slack_ns|fast violations", need, "|")
    for (i in need) if (seen[need[i]] != 1) bad = bad " [" need[i] " found " seen[need[i]] + 0 " times]"
    if (bad != "") { print "qualifier: unreadable figures" bad > "/dev/stderr"; exit 1 }
    violations = value["route drc"] + value["route antenna"] + value["final drc"] + value["slow violations"] + value["fast violations"]
    setup = value["slow setup_slack_ns"]; if (value["fast setup_slack_ns"] < setup) setup = value["fast setup_slack_ns"]
    hold = value["slow hold_slack_ns"]; if (value["fast hold_slack_ns"] < hold) hold = value["fast hold_slack_ns"]
    printf "violations = %d\nsetup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", violations, setup, hold
  }'
