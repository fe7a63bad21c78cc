#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
root=$PWD
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
threads=${FLOW_THREADS:-2}

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/bin"
mkdir -p "$work/bin"

# the flow's own helpers read YAML with the first python3 on the path, which in CI is the project's venv
# without it, so the system python that the tools themselves run goes first for the flow only
ln -s /usr/bin/python3 "$work/bin/python3"
PATH="$work/bin:$PATH" python3 -c "import yaml" || { echo "flow: /usr/bin/python3 has no yaml module" >&2; exit 1; }

start=$(date +%s)
if ! PATH="$work/bin:$PATH" make -C "$FLOW_HOME" \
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
