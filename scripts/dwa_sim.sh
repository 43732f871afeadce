#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$PWD}
mkdir -p "$work"
cd "$work"

status=0
run() {
  local top=$1 figure=$2 line
  if ! iverilog -g2012 -Wall -o "$top.vvp" -s "$top" "$root/rtl/dwa.sv" "$root/bench/$top.sv" >"$top.compile.log" 2>&1; then
    cat "$top.compile.log" >&2
    echo "dwa_sim: $top does not compile" >&2
    status=1
    return
  fi
  if ! vvp -n "$top.vvp" >"$top.log" 2>&1; then
    tail -n 20 "$top.log" >&2
    echo "dwa_sim: $top did not finish" >&2
    status=1
    return
  fi
  line=$(grep -E "^$figure = [0-9]+$" "$top.log" | tail -n 1) || true
  if [ -z "$line" ]; then
    echo "dwa_sim: no $figure in $work/$top.log" >&2
    status=1
    return
  fi
  grep -E '^dwa_checker: [0-9.]+ ns: ' "$top.log" >&2 || true
  echo "$line"
}

# BENCHES
run dwa_check failures
run dwa_reset unknown_outputs
exit $status
