#!/usr/bin/env bash
# Sequencer against its cycle model in Icarus
set -u
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build}/logic"
mkdir -p "$work"

if ! iverilog -g2012 -o "$work/tb_pirel_seq.vvp" tests/logic/tb_pirel_seq.sv rtl/pirel_seq.sv \
        > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "logic: compile failed" >&2
    exit 1
fi

vvp -n "$work/tb_pirel_seq.vvp" > "$work/run.log" 2>&1

failures=$(grep -E '^failures = [0-9]+$' "$work/run.log" | tail -n 1)
checks=$(grep -E '^checks = [0-9]+$' "$work/run.log" | tail -n 1)
if [ -z "$failures" ] || [ -z "$checks" ]; then
    echo "logic: testbench printed no result, see $work/run.log" >&2
    exit 1
fi
if [ "${checks#checks = }" -eq 0 ]; then
    echo "logic: testbench made no checks" >&2
    exit 1
fi

echo "$failures"
echo "$checks"
