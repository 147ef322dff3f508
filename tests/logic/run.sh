#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
  out=$SIGNOFF_DIR
  mkdir -p "$out"
else
  out=$(mktemp -d)
  trap 'rm -rf "$out"' EXIT
fi

# compile
iverilog -g2012 -s quedal_cal_tb -o "$out/logic_bench.vvp" \
  "$root/rtl/quedal_cal.sv" "$root/tests/logic/replica_comparator.sv" "$root/tests/logic/quedal_cal_tb.sv"
iverilog -g2012 -s quedal_cal_reset -o "$out/logic_reset.vvp" \
  "$root/rtl/quedal_cal.sv" "$root/tests/logic/replica_comparator.sv" "$root/tests/logic/quedal_cal_reset.sv"

# run
status=0
for bench in logic_bench logic_reset; do
  if ! vvp -n "$out/$bench.vvp" > "$out/$bench.log" 2>&1; then
    echo "$bench: vvp failed" >&2
    status=1
  fi
  grep -E '^(FAIL|UNKNOWN) ' "$out/$bench.log" || true
done

# figures
for figure in failures:logic_bench reset_unknowns:logic_reset; do
  name=${figure%%:*}
  bench=${figure#*:}
  lines=$(grep -c -E "^$name = [0-9]+\$" "$out/$bench.log" || true)
  if [ "$lines" -ne 1 ]; then
    echo "$bench: $lines lines of $name, expected one" >&2
    status=1
  else
    grep -E "^$name = [0-9]+\$" "$out/$bench.log"
  fi
done

exit $status
