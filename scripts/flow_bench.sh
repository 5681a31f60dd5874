#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
logs=$out/logs/ihp-sg13g2/linebank_seq/base
reports=$out/reports/ihp-sg13g2/linebank_seq/base

# abc hangs where TERM is unset or dumb and where TMPDIR is a long path
export TMPDIR=/tmp TERM=xterm

flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 "$@"
}

fail() {
    echo "$1" >&2
    exit 1
}

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ { print $3; found = 1; exit }
        END { exit !found }' "$1" || fail "$1 gives no $2"
}

whole() {
    case $2 in
        ''|*[!0-9]*) fail "$1 is not a count: '$2'" ;;
    esac
}

least() {
    awk -v a="$1" -v b="$2" 'BEGIN { print ((a < b) ? a : b) }'
}

most() {
    awk -v a="$1" -v b="$2" 'BEGIN { print ((a > b) ? a : b) }'
}

# the stock flow keeps any result that looks up to date, so every run starts clean
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out"/timing_*.txt

# stock flow, then the kit's layout rules on its GDS
flow > "$out/flow.log" 2>&1 || fail "the stock flow failed, see $out/flow.log"
flow drc > "$out/drc.log" 2>&1 || fail "the layout check failed, see $out/drc.log"

# timing on the routed parasitics, one corner a session
for corner in slow fast; do
    flow run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM="7_timing_$corner" \
        LINEBANK_CORNER="$corner" LINEBANK_FIGURES="$out/timing_$corner.txt" \
        > "$out/timing_$corner.log" 2>&1 || fail "timing at $corner failed, see $out/timing_$corner.log"
done

# figures at each corner
setup_slow=$(figure "$out/timing_slow.txt" setup_slack_ns)
setup_fast=$(figure "$out/timing_fast.txt" setup_slack_ns)
hold_slow=$(figure "$out/timing_slow.txt" hold_slack_ns)
hold_fast=$(figure "$out/timing_fast.txt" hold_slack_ns)
skew_slow=$(figure "$out/timing_slow.txt" address_skew_ns)
skew_fast=$(figure "$out/timing_fast.txt" address_skew_ns)
electrical_slow=$(figure "$out/timing_slow.txt" electrical)
electrical_fast=$(figure "$out/timing_fast.txt" electrical)
electrical=$(most "$electrical_slow" "$electrical_fast")

# check_setup's own warnings
warnings=$(cat "$out/timing_slow.log" "$out/timing_fast.log" | grep -c '^Warning: There' || true)
whole "check_setup's warnings" "$warnings"

# routing and antennas
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report in $reports"
route=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
whole "the routing DRC count" "$route"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
whole "the antenna count in $logs/5_2_route.log" "$antenna"

# the kit's global density rules judge a whole chip after its fill, so they are shown apart
[ -f "$reports/6_drc.lyrdb" ] || fail "no layout check report in $reports"
set -- $(awk -v quote="'" '
    /<name>/ { name = $0; sub(/.*<name>/, "", name); sub(/<\/name>.*/, "", name) }
    /<description>/ && name != "" { if (/density|coverage/) density[name] = 1; name = "" }
    /<item>/ { item = 1 }
    item && /<category>/ {
        rule = $0; sub(/.*<category>/, "", rule); sub(/<\/category>.*/, "", rule); gsub(quote, "", rule)
        if (rule in density) global++; else local++
        item = 0
    }
    END { print local + 0, global + 0 }' "$reports/6_drc.lyrdb")
layout=${1:-}
density=${2:-}
whole "the layout check's count" "$layout"
whole "the layout check's density count" "$density"
total=$(cat "$reports/6_drc_count.rpt")
whole "the flow's layout check count" "$total"
[ "$((layout + density))" -eq "$total" ] || fail "the layout check's rules add up to $((layout + density)), not $total"

echo "setup_slack_ns = $(least "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(least "$hold_slow" "$hold_fast")"
echo "violations = $((route + antenna + layout + electrical))"
echo "route_drc = $route"
echo "antenna = $antenna"
echo "layout_drc = $layout"
echo "electrical = $electrical"
echo "layout_density = $density"
echo "constraint_warnings = $warnings"
echo "address_skew_slow_ns = $skew_slow"
echo "address_skew_fast_ns = $skew_fast"

# the timer's schematic gives the margins: its copy of the address path from wlreq and two more
# gates hold wlen 0.27 ns behind the settled address at ss 1.08 V 85 C and 0.1 ns at ff_hot, with
# ra and wlreq switching together
margin_slow=0.27
margin_fast=0.10
echo "address_margin_slow_ns = $margin_slow"
echo "address_margin_fast_ns = $margin_fast"

# slack of the routed skew against that margin
echo "address_slack_slow_ns = $(awk -v m="$margin_slow" -v s="$skew_slow" 'BEGIN { printf "%.4f", m - s }')"
echo "address_slack_fast_ns = $(awk -v m="$margin_fast" -v s="$skew_fast" 'BEGIN { printf "%.4f", m - s }')"
