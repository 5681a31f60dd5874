#!/bin/sh
# reset test of the sequencer in Icarus, for the row logic_reset
set -eu
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/reset.vvp" rtl/linebank_seq.sv tests/rtl/linebank_seq_reset_tb.sv
vvp -n "$out/reset.vvp" > "$out/reset.log"

# the self-checking bench of the row logic_bench needs the timed model, so only the reset figure is given
line=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset.log") || { echo "reset test printed no unknown_outputs"; exit 1; }
grep -qE '^checks = [1-9][0-9]*$' "$out/reset.log" || { echo "reset test made no checks"; exit 1; }
echo "$line"
