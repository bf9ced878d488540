#!/usr/bin/env bash
# runs from the project's root
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/counter_sim}
mkdir -p "$work"

iverilog -g2012 -Wall -Wno-timescale -o "$work/counter_tb.vvp" -s counter_tb \
    "$root/benches/counter_tb.sv" "$root/rtl/counter.sv"

cd "$work"
vvp -n counter_tb.vvp > counter_tb.log
cat counter_tb.log

# a run that stops early leaves no summary
for name in failures unknown_outputs; do
    if ! grep -Eq "^$name = [0-9]+$" counter_tb.log; then
        echo "counter_sim: no $name line in counter_tb.log" >&2
        exit 1
    fi
done
