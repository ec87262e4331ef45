#!/bin/sh
# Phase logic through the stock OpenROAD flow, timed at each corner on its own
set -eu

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}" && pwd)
work=$dir/flow
results=$work/results/ihp-sg13g2/phasegen/base
logs=$work/logs/ihp-sg13g2/phasegen/base

# Flow
rm -rf "$work"
if ! FLOW_WORK=$work sh "$root/flow/run.sh" > "$dir/flow.log" 2>&1; then
  tail -n 40 "$dir/flow.log" >&2
  echo "the flow failed, see $dir/flow.log" >&2
  exit 1
fi

# The timer only warns about a constraint that names nothing, and drops it.
if grep -H '\[WARNING STA-' "$logs"/*.log >&2; then
  echo "the flow's timer warned about its constraints" >&2
  exit 1
fi

# Routing violations
# The router's last count and the stage's metric must agree.
violations=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json")
if [ -z "$violations" ] || [ "$violations" != "$metric" ]; then
  echo "no final violation count in $logs/5_2_route.log (log '$violations', metric '$metric')" >&2
  exit 1
fi

# Slack, one corner loaded at a time
figures=""
for corner in slow fast; do
  variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  liberty=$(FLOW_WORK=$work sh "$root/flow/run.sh" "print-$variable" 2>/dev/null | sed -n "s/^$variable: *//p")
  [ -n "$liberty" ] || { echo "no $variable from the flow's configuration" >&2; exit 1; }

  if ! RESULTS=$results LIBERTY="$liberty" SDC="$root/flow/phasegen.sdc" REPORT="$dir/slack_$corner.rpt" \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/slack.tcl" > "$dir/slack_$corner.log" 2>&1; then
    cat "$dir/slack_$corner.log" >&2
    exit 1
  fi

  if grep '\[WARNING\|\[ERROR' "$dir/slack_$corner.log" >&2; then
    echo "the timer warned at $corner, see $dir/slack_$corner.log" >&2
    exit 1
  fi

  setup=$(sed -n 's/^setup_ns = \([-0-9.][0-9.]*\)$/\1/p' "$dir/slack_$corner.log")
  hold=$(sed -n 's/^hold_ns = \([-0-9.][0-9.]*\)$/\1/p' "$dir/slack_$corner.log")
  if [ -z "$setup" ] || [ -z "$hold" ]; then
    echo "no slack read at $corner, see $dir/slack_$corner.log" >&2
    exit 1
  fi
  figures="$figures
setup_${corner}_ns = $setup
hold_${corner}_ns = $hold"
done

echo "violations = $violations"
echo "${figures#?}"
