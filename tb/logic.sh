#!/bin/sh
# Counter logic bench
set -u

root=$(pwd)
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi
mkdir -p "$work"

# Compile the counter and its testbench
echo "logic: compiling in $work"
if ! iverilog -g2012 -Wall -o "$work/nevtik_counter_tb.vvp" \
        "$root/rtl/nevtik_counter.sv" "$root/tb/nevtik_counter_tb.sv"; then
    echo "logic: compile failed" >&2
    exit 1
fi

# Run it and keep the log
echo "logic: running the testbench"
vvp -n "$work/nevtik_counter_tb.vvp" > "$work/logic.log" 2>&1
status=$?
cat "$work/logic.log"
if [ $status -ne 0 ]; then
    echo "logic: vvp exited with $status" >&2
    exit 1
fi

# Demand exactly one failures line
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$work/logic.log")" -ne 1 ]; then
    echo "logic: no single failures line in the log" >&2
    exit 1
fi
