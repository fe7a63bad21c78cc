#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
status=0

# the design on its own, with every warning
if ! iverilog -g2012 -Wall -o "$out/wilrom_seq.vvp" rtl/wilrom_seq.sv; then
  echo "run.sh: rtl/wilrom_seq.sv does not compile" >&2
  exit 1
fi

# a bench and the figures that it must print, once each
run_bench() {
  local bench=$1 figure
  local log="$out/$bench.log"
  shift

  if ! iverilog -g2012 -Wall -o "$out/$bench.vvp" rtl/wilrom_seq.sv "logic/$bench.sv"; then
    echo "run.sh: logic/$bench.sv does not compile" >&2
    status=1
    return
  fi

  if ! vvp -n "$out/$bench.vvp" > "$log" 2>&1; then
    cat "$log"
    echo "run.sh: $bench stopped with an error" >&2
    status=1
    return
  fi
  cat "$log"

  # vvp keeps a zero exit status after most run-time errors, so its messages are looked for as well
  if grep -Eq '(^|: )(ERROR|FATAL|Error|error|internal error|sorry)\b' "$log"; then
    echo "run.sh: $bench reported an error" >&2
    status=1
  fi
  for figure in "$@"; do
    if [ "$(grep -Ec "^$figure = [0-9]+\$" "$log")" != 1 ]; then
      echo "run.sh: $bench did not print exactly one '$figure = ' line" >&2
      status=1
    fi
  done
}

run_bench wilrom_seq_tb failures
run_bench wilrom_seq_reset unknown_outputs
run_bench wilrom_seq_start_low start_low_unknown_outputs start_low_sleep_nonzero start_low_read_errors

exit "$status"
