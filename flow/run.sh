#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
threads=${FLOW_THREADS:-2}

# the flow's own helpers read YAML with the first python3 on the path
python3 -c "import yaml" || { echo "flow: python3 has no yaml module" >&2; exit 1; }

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" \
    NUM_CORES="$threads" \
    finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s, log in $work/flow.log" >&2

python3 flow/flow_figures.py "$work" | tee "$work/figures.txt"
