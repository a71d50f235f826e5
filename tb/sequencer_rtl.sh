#!/bin/sh
# Sequencer RTL testbench and reset test in Icarus
set -eu

work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

for top in sequencer_tb sequencer_reset_tb; do
    iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" rtl/sequencer.sv tb/sequencer_model.sv "tb/$top.sv"
    vvp -n "$work/$top.vvp" > "$work/$top.log"
    cat "$work/$top.log"
done

# A run that ends without its figure fails the bench.
grep -Eq '^failures = [0-9]+$' "$work/sequencer_tb.log" || { echo "sequencer_tb printed no failures figure" >&2; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$work/sequencer_reset_tb.log" || { echo "sequencer_reset_tb printed no unknown_outputs figure" >&2; exit 1; }
