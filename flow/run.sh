#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}

for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }

mkdir -p "$run"
run=$(cd "$run" && pwd)
design_path=ihp-sg13g2/odira_seq/base
results=$run/results/$design_path
logs=$run/logs/$design_path

# stock flow, from a clean run folder so that no stale step is reused; the GUI
# that saves the flow's images wants a runtime folder, kept in the run folder too
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects" "$run/runtime"
mkdir -m 700 "$run/runtime"
cd "$run"
if ! XDG_RUNTIME_DIR=$run/runtime make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run" NUM_CORES=2 finish >"$run/flow.log" 2>&1; then
    tail -n 30 "$run/flow.log" >&2
    echo "flow: the stock flow failed, see $run/flow.log" >&2
    exit 1
fi

# detailed-route violations: the last count in the log must agree with the report
route_log=$logs/5_2_route.log
drc_report=$run/reports/$design_path/5_route_drc.rpt
if [ ! -f "$route_log" ] || [ ! -f "$drc_report" ] || ! grep -q 'DRT-0198\] Complete detail routing' "$route_log"; then
    echo "flow: no finished detailed route in $route_log and $drc_report" >&2
    exit 1
fi
violations=$(grep -oP 'DRT-0199\]\s+Number of violations = \K[0-9]+' "$route_log" | tail -n 1 || true)
listed=$(grep -c '^violation type:' "$drc_report" || true)
if [ -z "$violations" ] || [ "$violations" -ne "$listed" ]; then
    echo "flow: route log gives '$violations' violations, $drc_report lists $listed" >&2
    exit 1
fi

# final database with its parasitics, one corner's Liberty at a time
[ -f "$results/6_final.odb" ] && [ -f "$results/6_final.spef" ] || {
    echo "flow: 6_final.odb or 6_final.spef missing in $results" >&2
    exit 1
}
slacks=""
for corner in slow fast; do
    case $corner in
        slow) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    timing_log=$run/timing_$corner.log
    if ! RESULTS_DIR=$results LIBERTY=$liberty SDC_FILE=$root/flow/odira_seq.sdc \
            openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" >"$timing_log" 2>&1; then
        echo "flow: timing at the $corner corner failed, see $timing_log" >&2
        exit 1
    fi
    for check in setup hold; do
        slack=$(awk -v check="$check" '$1 == check && NF == 2 {print $2}' "$timing_log")
        # an absent or infinite slack means that nothing was timed
        if ! awk -v slack="$slack" 'BEGIN {exit !(slack ~ /^-?[0-9]+\.[0-9]+$/ && slack > -1e6 && slack < 1e6)}'; then
            echo "flow: no $check slack at the $corner corner in $timing_log" >&2
            exit 1
        fi
        slacks+="$check $corner $slack"$'\n'
    done
done

echo "route_violations = $violations"
for check in setup hold; do
    grep "^$check " <<<"$slacks" | while read -r _ corner slack; do
        echo "${check}_slack_${corner}_ns = $slack"
    done
    worst=$(grep "^$check " <<<"$slacks" | sort -g -k 3 | head -n 1)
    echo "${check}_slack_ns = ${worst##* }"
done
