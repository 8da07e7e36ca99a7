#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus

set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/tests/seq
out=$root/build/seq
mkdir -p "$out"

# Compile both benches against the RTL
echo "compiling the sequencer benches"
iverilog -g2012 -o "$out/xo_seq_tb.vvp" "$bench/xo_seq_tb.sv" "$bench/xo_analog_model.sv" \
    "$bench/lgcp_model.sv" "$root/rtl/xo_seq.sv"
iverilog -g2012 -o "$out/xo_seq_reset_tb.vvp" "$bench/xo_seq_reset_tb.sv" "$root/rtl/xo_seq.sv"

# Run one bench and require its figure exactly once
run() {
    local name=$1 figure=$2 count
    echo "running $name"
    vvp -n "$out/$name.vvp" | tee "$out/$name.log"
    count=$(grep -c -E "^$figure = [0-9]+$" "$out/$name.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "$name printed '$figure = N' $count times"
        exit 1
    fi
}

run xo_seq_tb failures
run xo_seq_reset_tb reset_unknowns
