#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
out=build/seq
log=$out/odira_seq_tb.log

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "run_seq: $tool not found" >&2
        exit 1
    fi
done

mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/odira_seq_tb.vvp" rtl/odira_seq.sv tb/odira_seq_tb.sv

status=0
vvp -n "$out/odira_seq_tb.vvp" >"$log" 2>&1 || status=$?
grep '^FAIL' "$log" >&2 || true
if [ "$status" -ne 0 ]; then
    echo "run_seq: vvp exited with status $status, see $log" >&2
    exit 1
fi

# the two result lines must each be there exactly once
results=()
for name in failures unknown_outputs; do
    count=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    if [ "$count" -ne 1 ]; then
        echo "run_seq: found $count '$name' lines in $log, expected 1" >&2
        exit 1
    fi
    results+=("$(grep -E "^$name = [0-9]+$" "$log")")
done
printf '%s\n' "${results[@]}"
