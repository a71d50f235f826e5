#!/bin/sh
# Sequencer RTL testbench and reset test in Icarus
set -eu

work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

# RTL defaults, read from the elaborated module so that the defaults instances follow any change of them
if ! iverilog -g2012 -Wall -o "$work/sequencer_defaults.vvp" -s sequencer_defaults \
        rtl/sequencer.sv tb/sequencer_defaults.sv; then
    echo "sequencer defaults not read: tb/sequencer_defaults.sv does not elaborate with the RTL" >&2
    exit 1
fi
defaults=$(vvp -n "$work/sequencer_defaults.vvp") || { echo "sequencer defaults not read: vvp stopped" >&2; exit 1; }
case $defaults in
    '' | *[!0-9\ ]*) echo "sequencer defaults not read: '$defaults'" >&2; exit 1 ;;
esac
set -- $defaults
[ $# -eq 2 ] || { echo "sequencer defaults not read: '$defaults'" >&2; exit 1; }

for top in sequencer_tb sequencer_reset_tb; do
    iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" \
        -P"$top.RTL_HOLD_CYCLES=$1" -P"$top.RTL_SETTLE_CYCLES=$2" \
        rtl/sequencer.sv tb/sequencer_model.sv "tb/$top.sv"
    status=0
    vvp -n "$work/$top.vvp" > "$work/$top.log" || status=$?
    cat "$work/$top.log"
    [ "$status" -eq 0 ] || { echo "$top stopped with status $status" >&2; exit 1; }
done

# A run that ends without its figure fails the bench.
grep -Eq '^failures = [0-9]+$' "$work/sequencer_tb.log" || { echo "sequencer_tb printed no failures figure" >&2; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$work/sequencer_reset_tb.log" || { echo "sequencer_reset_tb printed no unknown_outputs figure" >&2; exit 1; }
