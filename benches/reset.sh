#!/usr/bin/env bash
# Sequencer outputs known after reset, in Icarus
set -u
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build}/reset"
mkdir -p "$work"

if ! iverilog -g2012 -o "$work/tb_reset.vvp" tests/logic/tb_reset.sv rtl/pirel_seq.sv \
        > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "reset: compile failed" >&2
    exit 1
fi

vvp -n "$work/tb_reset.vvp" > "$work/run.log" 2>&1

unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$work/run.log" | tail -n 1)
checks=$(grep -E '^checks = [0-9]+$' "$work/run.log" | tail -n 1)
if [ -z "$unknown" ] || [ -z "$checks" ]; then
    echo "reset: testbench printed no result, see $work/run.log" >&2
    exit 1
fi
if [ "${checks#checks = }" -eq 0 ]; then
    echo "reset: testbench made no checks" >&2
    exit 1
fi

echo "$unknown"
echo "$checks"
