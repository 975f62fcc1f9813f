#!/usr/bin/env bash
# gulsa_cal through the stock OpenROAD flow, then its figures: routing and antenna violations, and the worst
# setup and hold slack with each corner loaded on its own
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT
work=$root/build/flow
platform=sky130hd
logs=$work/logs/$platform/gulsa_cal/base
results=$work/results/$platform/gulsa_cal/base
reports=$work/reports/$platform/gulsa_cal/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() { echo "flow: $*" >&2; exit 1; }

# every run starts afresh, and make runs in the work folder, so that nothing lands in the repository or in ORFS
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/slack"
mkdir -p "$work/slack"
started=$(date +%s)
(cd "$work" && make --file="$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    GULSA_FLOW="$root/flow" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="${FLOW_CORES:-4}" finish) \
    > "$work/make.log" 2>&1 || { tail -30 "$work/make.log" >&2; fail "the ORFS flow failed, see $work/make.log"; }
echo "flow_seconds = $(( $(date +%s) - started ))"
for file in 6_final.odb 6_final.gds 6_final.v; do
    [ -s "$results/$file" ] || fail "no $results/$file"
done

# a metric from the flow's json, or a failure if it is missing or not a count
metric() {
    python3 - "$1" "$2" <<'PY'
import json, sys
data = json.load(open(sys.argv[1]))
value = data.get(sys.argv[2])
if not isinstance(value, int) or value < 0:
    sys.exit(f"{sys.argv[2]} is {value!r} in {sys.argv[1]}")
print(value)
PY
}
[ -f "$logs/5_2_route.json" ] || fail "no $logs/5_2_route.json"
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors) || fail "no routing DRC count"
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets) || fail "no antenna count"
[ -f "$reports/drt_antennas.log" ] || fail "no $reports/drt_antennas.log"
echo "drc_errors = $drc"
echo "antenna_nets = $antenna"
echo "violations = $(( drc + antenna ))"

setup=""
hold=""
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
    IFS=: read -r name lib rc <<< "$corner"
    log=$work/slack/$name.log
    SLACK_LIB=$libs/sky130_fd_sc_hd__$lib.lib SLACK_ODB=$results/6_final.odb SLACK_RULES=$rules.$rc.calibre \
        SLACK_SDC=$root/flow/constraint.sdc openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$log" 2>&1 \
        || { tail -20 "$log" >&2; fail "timing at $name failed, see $log"; }
    s=$(sed -n 's/^setup_slack_ns = \([-0-9.e+]*\)$/\1/p' "$log")
    h=$(sed -n 's/^hold_slack_ns = \([-0-9.e+]*\)$/\1/p' "$log")
    [ -n "$s" ] && [ -n "$h" ] || fail "no slack in $log"
    awk -v s="$s" -v h="$h" 'BEGIN { exit !(s > -1e6 && s < 1e6 && h > -1e6 && h < 1e6) }' \
        || fail "slack at $name is unbounded (setup $s, hold $h): nothing is timed"
    echo "setup_slack_${name}_ns = $s"
    echo "hold_slack_${name}_ns = $h"
    setup=$(awk -v a="$s" -v b="${setup:-$s}" 'BEGIN { print (a < b ? a : b) }')
    hold=$(awk -v a="$h" -v b="${hold:-$h}" 'BEGIN { print (a < b ? a : b) }')
done
if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$work"/slack/*.log "$logs/5_2_route.json" "$logs/6_report.json" "$SIGNOFF_DIR/"
fi
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
