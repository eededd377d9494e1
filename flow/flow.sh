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

# run the stock flow to the routed block
echo "flow: ORFS on asap7 in $work, $cores threads"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the ORFS run failed; see $work/flow.log" >&2
  exit 1
fi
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
  libs=$("${orfs[@]}" -s "print-${corner}_NLDM_LIB_FILES" | sed 's/^[^:]*: //')
  echo "flow: sign-off timing and power, corner $corner"
  RESULTS_DIR=$results SDC_FILE=$root/flow/krest_logic.sdc REPORT_CORNER=$corner \
    REPORT_LIBS="$libs" openroad -exit -no_init "$root/flow/report.tcl" \
    > "$work/report_$corner.log" 2>&1
  grep -E '^[a-z_]+ = ' "$work/report_$corner.log" \
    || { echo "flow: no figures in report_$corner.log" >&2; exit 1; }
done

# keep the routed block's picture for the datasheet
cp "$reports/final_routing.webp.png" "$work/logic_layout.png"

times > "$work/times.txt"
awk 'NR == 2 {
  split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"
