#!/usr/bin/env bash
# runs from the project's root, with FLOW_HOME and PDK_ROOT set
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/counter_flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/counter/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# place and route, without lvs
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "counter_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# slack at the slow and fast corners, on the extracted parasitics
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/counter/report.tcl" \
        RUN_LOG_NAME_STEM=counter_slack > "$work/slack.log" 2>&1; then
    tail -n 40 "$work/slack.log" >&2
    echo "counter_flow: the slack report failed, see $work/slack.log" >&2
    exit 1
fi

# figures
status=0
number='^-?[0-9]+(\.[0-9]+)?$'

violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9-]*\).*/\1/p' \
    "$work/logs/sky130hd/counter/base/5_2_route.json" 2>/dev/null | tail -n 1 || true)
if [[ $violations =~ $number ]]; then
    echo "route_violations = $violations"
else
    echo "counter_flow: no violation count in 5_2_route.json" >&2
    status=1
fi

for name in setup_slack_ns hold_slack_ns; do
    value=$(sed -n "s/^$name = \(.*\)$/\1/p" "$work/slack.log" 2>/dev/null | tail -n 1 || true)
    if [[ $value =~ $number ]] && awk -v x="$value" 'BEGIN { exit !(x > -1e6 && x < 1e6) }'; then
        echo "$name = $value"
    else
        echo "counter_flow: $name could not be read from slack.log" >&2
        status=1
    fi
done

exit $status
