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
    shift
    if ! iverilog -g2012 -I rtl -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log"
        echo "$name did not compile"
        status=1
        return
    fi
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    if ! grep -qE '^checks = [1-9][0-9]*$' "$out/$name.log"; then
        echo "$name made no checks"
        status=1
    fi
}

# the last count of a figure in a bench's log, empty if it printed none
count() {
    sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$out/$1.log" 2>/dev/null | tail -n 1
}

run reset rtl/linebank_seq.sv tests/rtl/linebank_seq_reset_tb.sv

unknown=$(count reset unknown_outputs)
if [ -n "$unknown" ]; then
    echo "unknown_outputs = $unknown"
else
    echo "reset printed no unknown_outputs"
    status=1
fi

# the reset test's cleared-output checks print no figure of their own
if [ "$(count reset failures)" != 0 ]; then
    echo "reset test left outputs set in reset"
    status=1
fi

# the sequencer's RTL sets no time unit, so it follows the model's files and takes theirs
model="rtl/linebank_analog.sv rtl/linebank.sv rtl/linebank_seq.sv"
run model $model tests/rtl/linebank_tb.sv
run reset_zero $model tests/rtl/linebank_reset_zero_tb.sv

# one failures figure for the model's benches together
total=0
counted=1
for name in model reset_zero; do
    failures=$(count $name failures)
    if [ -z "$failures" ]; then
        echo "$name printed no failures"
        counted=0
        status=1
    else
        total=$((total + failures))
    fi
done
if [ $counted -eq 1 ]; then
    echo "failures = $total"
fi

exit $status
