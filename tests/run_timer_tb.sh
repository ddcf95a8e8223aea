#!/bin/bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(mktemp -d "${TMPDIR:-/tmp}/timer_tb.XXXXXX")
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -o "$work/timer_tb.vvp" "$root/rtl/sentry_timer.sv" "$here/timer_tb.sv"
vvp -n "$work/timer_tb.vvp" | tee "$work/log"

# vvp can return 0 after $fatal on some versions, so read the summary as well
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/log" | tail -1)
[ -n "$summary" ] || { echo "timer testbench gave no summary" >&2; exit 1; }
[ "$(echo "$summary" | awk '{print $3}')" = 0 ] || exit 1
