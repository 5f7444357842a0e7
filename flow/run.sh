#!/usr/bin/env bash
# Gain controller OpenROAD flow
set -euo pipefail

source_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
out=$(realpath -m "${1:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
num_cores=${NUM_CORES:-2}

# Check the settings
if [ ! -f "$flow_home/Makefile" ]; then
    echo "run.sh: no OpenROAD-flow-scripts Makefile in $flow_home (set FLOW_HOME)" >&2
    exit 2
fi
if ! [[ $num_cores =~ ^[1-9][0-9]*$ ]]; then
    echo "run.sh: NUM_CORES must be a positive whole number (got '$num_cores')" >&2
    exit 2
fi
mkdir -p "$out"

# Start from an empty work folder
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

orfs() {
    (cd "$out" && make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$out" \
        FLOW_HOME="$flow_home" NUM_CORES="$num_cores" OR_SEED=42 "$@")
}

# Run the flow
: > "$out/flow.log"
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! orfs "$stage" >> "$out/flow.log" 2>&1; then
        tail -n 30 "$out/flow.log" >&2
        echo "run.sh: the $stage stage failed; see $out/flow.log" >&2
        exit 1
    fi
done
echo "flow: done in $(( $(date +%s) - start )) s"

# Read the figures of the routed design
# Violations are the detailed router's DRC markers, the antenna violations of the final
# design, and its max slew, capacitance and fanout violations at both library corners.
if ! orfs run RUN_SCRIPT="$source_dir/figures.tcl" RUN_LOG_NAME_STEM=figures > "$out/figures.log" 2>&1; then
    tail -n 20 "$out/figures.log" >&2
    echo "run.sh: the figures script failed; see $out/figures.log" >&2
    exit 1
fi
grep -E '^drc markers' "$out/figures.log" || true
status=0
for name in violations setup_slack_ns hold_slack_ns; do
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$out/figures.log" || true)
    if [ -z "$line" ]; then
        echo "run.sh: no figure $name; see $out/figures.log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
