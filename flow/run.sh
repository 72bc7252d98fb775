#!/bin/sh
set -eu

: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
stage=${1:-all}
work=$root/build/flow
log=$work/flow.log
results=$work/results/sky130hd/wakeup_counter/base
reports=$work/reports/sky130hd/wakeup_counter/base
metrics=$work/logs/sky130hd/wakeup_counter/base/5_2_route.json
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
  echo "flow: $*" >&2
  exit 1
}

integer() {
  case $1 in
    '' | *[!0-9]*) fail "no count for $2" ;;
  esac
}

case $stage in
  all | time) ;;
  *) echo "usage: $0 [all|time]" >&2; exit 2 ;;
esac

# fresh run
# The stage time re-extracts and re-times the results of the last run.
if [ "$stage" = all ]; then
  rm -rf "$work"
  mkdir -p "$work"

  # synthesis to final report
  # Yosys's abc can hang under a long TMPDIR or a dumb terminal.
  (
    cd "$work"
    TMPDIR=/tmp TERM=xterm make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2 finish
  ) >"$log" 2>&1 || fail "stock flow failed, see $log"
fi

for file in "$results/6_final.v" "$results/6_final.odb" "$metrics" \
  "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# routing violations
# Both reports are empty when clean, so each count is checked against the
# router's own metric to catch a report that changed format.
drc=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
drc_metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$metrics" | tail -n 1)
antenna=$(sed -n 's/.*"detailedroute__antenna__violating__nets": *\([0-9]*\).*/\1/p' "$metrics" | tail -n 1)
integer "$drc" "DRC report"
integer "$drc_metric" "DRC metric"
integer "$antenna" "antenna metric"
[ "$drc" -eq "$drc_metric" ] || fail "DRC report lists $drc, router counted $drc_metric"
if [ "$antenna" -eq 0 ] && [ -s "$reports/drt_antennas.log" ]; then
  fail "antenna report is not empty but no violation was counted"
fi
if [ "$antenna" -gt 0 ] && [ ! -s "$reports/drt_antennas.log" ]; then
  fail "antenna report is empty but $antenna nets were counted"
fi

# parasitics at the two ends of the back end
# The platform's rules are nominal only, so the kit's OpenRCX rules are used
# for minimum and maximum RC.
for rc in min max; do
  ODB=$results/6_final.odb RCX_RULES=$rules.$rc.calibre SPEF=$work/6_final_$rc.spef \
    openroad -no_init -no_splash -exit "$root/flow/extract.tcl" >"$work/extract_$rc.log" 2>&1 ||
    fail "extraction with $rc RC failed, see $work/extract_$rc.log"
  [ -s "$work/6_final_$rc.spef" ] || fail "no SPEF with $rc RC"
done

# timing, one corner a session
# slow cells with maximum RC, fast cells with minimum RC
figures=
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
  name=${corner%%:*}
  cells=${corner#*:}
  cells=${cells%:*}
  report=$work/sta_$name.log
  LIB_FILE=$lib/sky130_fd_sc_hd__$cells.lib NETLIST=$results/6_final.v \
    SPEF=$work/6_final_${corner##*:}.spef SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$report" 2>&1 ||
    fail "timing at the $name corner failed, see $report"
  for check in setup hold; do
    slack=$(sed -n "s/^${check}_slack_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9][0-9]*\)\$/\1/p" "$report")
    [ -n "$slack" ] || fail "no $check slack in $report"
    figures="$figures${check}_slack_${name}_ns = $slack
"
  done
done

printf '%s' "$figures"
echo "violations = $((drc + antenna))"
