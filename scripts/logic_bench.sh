#!/bin/sh
# rows logic_reset and logic_bench, in Icarus
set -u
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
status=0

# a bench exits non-zero on its own failures, so its count, not vvp's status, is the
# result; one that does not compile or prints no count fails the run
run() {
    name=$1
    figure=$2
    shift 2
    if ! iverilog -g2012 -I rtl -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "$name did not compile"
        status=1
        return
    fi
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    if ! grep -E "^$figure = [0-9]+\$" "$out/$name.log"; then
        echo "$name printed no $figure"
        status=1
    fi
    if ! grep -qE '^checks = [1-9][0-9]*$' "$out/$name.log"; then
        echo "$name made no checks"
        status=1
    fi
}

run reset unknown_outputs rtl/linebank_seq.sv tests/rtl/linebank_seq_reset_tb.sv

# the reset test's cleared-output checks print no figure of their own
if ! grep -qE '^failures = 0$' "$out/reset.log" 2>/dev/null; then
    echo "reset test left outputs set in reset"
    status=1
fi

# the sequencer's RTL sets no time unit, so it follows the model's files and takes theirs
run model failures rtl/linebank_analog.sv rtl/linebank_model.sv rtl/linebank_seq.sv tests/rtl/linebank_tb.sv

exit $status
