#!/usr/bin/env bash
# Gain controller logic testbench
set -euo pipefail

source_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
out=${1:-build/logic}
mkdir -p "$out"

# Compile
echo "compiling lna_gain_ctrl and its testbench into $out"
iverilog -g2012 -Wall -o "$out/lna_gain_ctrl_tb.vvp" \
    "$source_dir/lna_gain_ctrl.sv" "$source_dir/lna_gain_ctrl_tb.sv"

# Run
(cd "$out" && vvp -n lna_gain_ctrl_tb.vvp) | tee "$out/lna_gain_ctrl_tb.log"

# Check that the testbench finished
for pattern in '^failures = [0-9]+$' '^unknowns = [0-9]+$' '^logic testbench done$'; do
    if ! grep -Eq "$pattern" "$out/lna_gain_ctrl_tb.log"; then
        echo "run_logic: the testbench printed no line matching '$pattern'" >&2
        exit 1
    fi
done
