#!/usr/bin/env bash
# KREST logic place and route
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
cores=${FLOW_CORES:-2}
config=$root/flow/config.mk
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$cores")
results=$work/results/asap7/krest_logic/base
reports=$work/reports/asap7/krest_logic/base
logs=$work/logs/asap7/krest_logic/base
mkdir -p "$work"

# the CPU of this script and all it ran
cpu() {
  times > "$work/times.txt"
  awk 'NR == 2 {
    split($1, u, /[ms]/); split($2, s, /[ms]/)
    printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"
}

# run the stock flow to the clock tree, then to the routed block
stage() {
  echo "flow: ORFS on asap7 to $1 in $work, $cores threads"
  if ! "${orfs[@]}" "$1" >> "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the ORFS run failed at $1; see $work/flow.log" >&2
    exit 1
  fi
}

# time one corner's libraries on RESULTS_ODB, with SPEF or with placement parasitics
timing() {
  local corner=$1 odb=$2 spef=$3 log=$4 libs
  libs=$("${orfs[@]}" -s "print-${corner}_NLDM_LIB_FILES" | sed 's/^[^:]*: //')
  RESULTS_ODB=$odb RESULTS_SPEF=$spef SDC_FILE=$root/flow/krest_logic.sdc REPORT_CORNER=$corner \
    REPORT_LIBS="$libs" openroad -exit -no_init "$root/flow/report.tcl" > "$log" 2>&1
  grep -E '^[a-z_]+ = ' "$log" || { echo "flow: no figures in $log" >&2; exit 1; }
}

stage cts
[ -f "$results/4_cts.odb" ] || { echo "flow: $results/4_cts.odb is missing" >&2; exit 1; }

# A block with negative setup slack after the clock tree is not routed: that slack then
# stands as the flow's setup figure.
cts_slack=
for corner in WC BC; do
  echo "flow: timing after clock-tree synthesis, corner $corner (placement parasitics)"
  slack=$(timing "$corner" "$results/4_cts.odb" "" "$work/cts_$corner.log" \
          | sed -n 's/^setup_slack_ps = //p')
  [ -n "$slack" ] || { echo "flow: no setup slack in cts_$corner.log" >&2; exit 1; }
  echo "cts_setup_slack_ps = $slack"
  if [ -z "$cts_slack" ] || awk -v a="$slack" -v b="$cts_slack" 'BEGIN { exit !(a < b) }'; then
    cts_slack=$slack
  fi
done
if awk -v s="$cts_slack" 'BEGIN { exit !(s < 0) }'; then
  echo "flow: setup slack $cts_slack ps after clock-tree synthesis; not routed"
  echo "setup_slack_ps = $cts_slack"
  cpu
  exit 0
fi
stage finish
for f in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
         "$logs/6_report.json"; do
  [ -f "$f" ] || { echo "flow: $f is missing" >&2; exit 1; }
done

# count the detailed router's design-rule violations
echo "drc_violations = $(grep -c "violation type" "$reports/5_route_drc.rpt" || true)"

# the die and its utilisation, for the area estimate
python3 - "$logs/6_report.json" <<'EOF_METRICS'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"die_area_um2 = {metrics['finish__design__die__area']:.1f}")
print(f"utilisation_pct = {100 * metrics['finish__design__instance__utilization']:.1f}")
EOF_METRICS

# switching activity: the routed netlist in the loop model, locked at 6.0625 GHz
echo "flow: gate-level loop run for the switching activity"
python3 "$root/flow/activity.py" "$results/6_final.v" "$work/activity"
export ACTIVITY_VCD=$work/activity/gate/logic.vcd

# time at the slow and fast corners, power at the typical one
for corner in WC BC TC; do
  echo "flow: sign-off timing and power, corner $corner"
  timing "$corner" "$results/6_final.odb" "$results/6_final.spef" "$work/report_$corner.log"
done

# keep the routed block's picture for the datasheet
cp "$reports/final_routing.webp.png" "$work/logic_layout.png"

cpu
