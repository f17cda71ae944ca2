#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}/orfs
platform=ihp-sg13g2
rm -rf "$work"
mkdir -p "$work"

# FLOW
# Two threads: the machine is shared, and the block is small.
status=0
/usr/bin/time -v -o "$work/time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log"
  echo "flow failed (exit $status), log in $work/flow.log" >&2
  exit 1
fi

# FIGURES
reports=$work/reports/$platform/saplow_ctrl/base
logs=$work/logs/$platform/saplow_ctrl/base
python3 - "$reports/6_corner_slack.rpt" "$logs/5_2_route.json" "$logs/6_report.json" "$work/time.txt" <<'PY'
import json, re, sys

slack_file, route_file, final_file, time_file = sys.argv[1:]
slack = dict(line.split() for line in open(slack_file) if line.strip())
route = json.load(open(route_file))
final = json.load(open(final_file))
times = open(time_file).read()

print(f"setup_slack_ns = {float(slack['setup_slow']):.4f}")
print(f"hold_slack_ns = {float(slack['hold_fast']):.4f}")
print(f"route_violations = {int(route['detailedroute__route__drc_errors'])}")

cells = final['finish__design__instance__count__stdcell']
area = final['finish__design__instance__area__stdcell']
user = float(re.search(r"User time \(seconds\): ([\d.]+)", times).group(1))
system = float(re.search(r"System time \(seconds\): ([\d.]+)", times).group(1))
wall = re.search(r"Elapsed \(wall clock\) time.*: (\S+)", times).group(1)
print(f"cells: {cells}, standard-cell area: {area:.1f} um2 (finish)")
print(f"flow CPU time: {user + system:.1f} s, wall clock {wall}")
PY
