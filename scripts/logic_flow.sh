#!/usr/bin/env bash
# Switch logic through the stock OpenROAD flow
set -euo pipefail

root=$(pwd)
config="$root/flow/iqmod_logic/config.mk"
base=${SIGNOFF_DIR:-build/logic}
[[ "$base" = /* ]] || base="$root/$base"
work="$base/flow"
stage=sky130hd/iqmod_logic/base

fail() {
    echo "logic_flow: $*" >&2
    exit 1
}

# Run the flow from scratch, or with --reports-only reread a finished run
if [ "${1:-}" != "--reports-only" ]; then
    [ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
    [ -f "$config" ] || fail "missing $config"
    rm -rf "$work"
    mkdir -p "$work"
    echo "logic_flow: running the flow in $work" >&2
    start=$SECONDS

    # Yosys's abc can hang on a long TMPDIR
    if ! (cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$config" WORK_HOME="$work" > flow.log 2>&1); then
        tail -n 20 "$work/flow.log" >&2
        fail "the flow failed, see $work/flow.log"
    fi
    echo "logic_flow: flow finished in $((SECONDS - start)) s" >&2
fi

logs="$work/logs/$stage"
reports="$work/reports/$stage"
results="$work/results/$stage"

# Check the layout and reports
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/6_report.log" \
        "$logs/6_report.json" "$logs/5_2_route.log" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "missing or empty $file"
done

# An empty DRC report is a clean route, so it only has to exist
[ -f "$reports/5_route_drc.rpt" ] || fail "missing $reports/5_route_drc.rpt"

# Check that the final timing read both Liberty corners
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    grep -q "^read_liberty -corner ${corner%%:*} .*__${corner#*:}\.lib$" "$logs/6_report.log" \
        || fail "the final report did not load the ${corner%%:*} corner (${corner#*:})"
done

# Read the final slacks and the router's count
echo "logic_flow: reading the final report and the router's count" >&2
"${PYTHON_EXE:-python3}" - "$logs/6_report.json" "$logs/5_2_route.json" "$logs/5_2_route.log" \
        "$reports/5_route_drc.rpt" <<'EOF'
import json
import math
import re
import sys

final_path, route_path, route_log, drc_report = sys.argv[1:5]


def fail(message):
    sys.exit(f"logic_flow: {message}")


def unique_keys(pairs):
    keys = [key for key, _ in pairs]
    repeated = sorted({key for key in keys if keys.count(key) > 1 and ("timing" in key or "drc" in key)})
    if repeated:
        raise ValueError(f"repeated key {', '.join(repeated)}")
    return dict(pairs)


def metric(path, key):
    try:
        with open(path) as handle:
            metrics = json.load(handle, object_pairs_hook=unique_keys)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if not isinstance(metrics, dict):
        fail(f"{path} does not hold a table of metrics")
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is missing or not a number ({value!r})")
    return value


setup = metric(final_path, "finish__timing__setup__ws")
hold = metric(final_path, "finish__timing__hold__ws")

# OpenSTA reports an unconstrained design as a slack near 1e30
for name, slack in (("setup", setup), ("hold", hold)):
    if abs(slack) > 1000:
        fail(f"{name} slack of {slack} ns means that no path was timed")

violations = metric(route_path, "detailedroute__route__drc_errors")
if violations != int(violations) or violations < 0:
    fail(f"detailed-route violation count {violations!r} is not a count")

# The router's last summary and its DRC report must agree with its metric
with open(route_log) as handle:
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", handle.read())
if not counts:
    fail(f"no violation count in {route_log}")
with open(drc_report) as handle:
    listed = sum(line.startswith("violation type:") for line in handle)
if int(counts[-1]) != violations or listed != violations:
    fail(f"violation counts disagree: log {counts[-1]}, metric {violations}, report {listed}")

# Enough digits that a slack a few femtoseconds under zero never prints as zero
print(f"setup_slack_ns = {setup:.6g}")
print(f"hold_slack_ns = {hold:.6g}")
print(f"route_violations = {int(violations)}")
EOF
