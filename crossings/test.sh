#!/bin/sh
# the report on a committed case with a known record, then on broken copies of it, which must be refused
set -u

case=tests/cases/crossings
work=build/crossings-test
failures=0

fail() {
    echo "FAIL: $1"
    failures=$((failures + 1))
}

report() {
    sh crossings/report.sh "$case/config.toml" "$1" ring det > "$work/out.rst" 2> "$work/err.log"
}

rm -rf "$work"
mkdir -p "$work"

# known record: ring misses both limits hot, det fails hot
report "$case/runs"
status=$?
test $status = 1 || fail "the case ended with status $status, not 1"
diff -u "$case/expected.rst" "$work/out.rst" > "$work/diff.log" || { cat "$work/diff.log"; fail "the case differs from expected.rst"; }

# broken copies
broken() {
    rm -rf "$work/runs"
    cp -r "$case/runs" "$work/runs"
    eval "$2"
    report "$work/runs"
    status=$?
    test $status = 2 || fail "$1: status $status, not 2"
    test -s "$work/err.log" || fail "$1: no error message"
    if test -n "${VERBOSE:-}"; then
        echo "$1: $(cat "$work/err.log")"
    fi
}
broken "header at another temperature" \
    "sed -i 's/^.temp -40/.temp 27/' $work/runs/ring-cold/spec/ring/cold/header.spice"
broken "header at another process" \
    "sed -i 's/corners\/ff.spice/corners\/tt.spice/' $work/runs/det-hot/spec/det/hot/run.sp"
broken "header with other passives" \
    "sed -i 's/res_low__cap_low.spice/res_high__cap_low.spice/' $work/runs/ring-hot/spec/ring/hot/header.spice"
broken "header without a supply" \
    "sed -i '/^.param vdd/d' $work/runs/det-cold/spec/det/cold/run.sp"
broken "missing log" "rm $work/runs/det-cold.log"
broken "missing time" "rm $work/runs/ring-hot.time"
broken "empty time" ": > $work/runs/ring-cold.time"
broken "garbled time" "echo 'Command being timed' >> $work/runs/det-cold.time"
broken "unknown line in a log" "echo 'Traceback (most recent call last):' >> $work/runs/ring-hot.log"
broken "two lines of figures" "sed -i '1p' $work/runs/ring-cold.log"
broken "no line of figures" "sed -i '1d' $work/runs/ring-cold.log"
broken "no closing line" "sed -i '\$d' $work/runs/det-cold.log"
broken "extracted netlists" "sed -i 's/Schematic of/Extracted netlists of/' $work/runs/ring-cold.log"
broken "missing run folder" "rm -r $work/runs/ring-hot/spec"
broken "missing cell netlist" "rm $work/runs/det-hot/spec/det/hot/cells.spice"
broken "cells from layout at one crossing only" \
    "sed -i 's/^\* bands, extracted by Magic$/* bands/' $work/runs/ring-hot/spec/ring/hot/cells.spice"
broken "missing wall clock" "rm $work/runs/wall"
broken "missing revision" "rm $work/runs/revision"

# ring met at both crossings
rm -rf "$work/runs"
cp -r "$case/runs" "$work/runs"
sed -i -e "s/missed on/met on/" -e "s/=650,/=473.2,/" -e "s/=1150,/=1674.6,/" "$work/runs/ring-hot.log"
printf '251.0 250.7 0.5 0\n' > "$work/runs/ring-hot.time"
report "$work/runs"
status=$?
test $status = 1 || fail "with det still failing: status $status, not 1"
sh crossings/report.sh "$case/config.toml" "$work/runs" ring > "$work/out.rst" 2> "$work/err.log"
status=$?
test $status = 0 || fail "with every ring run met: status $status, not 0"
grep -q '^verdict  *pass  *pass$' "$work/out.rst" || fail "with every ring run met: no verdict pass at both crossings"
grep -q '^``fmin_mhz``  *at most 600 (ring_low)  *282.6  *473.2$' "$work/out.rst" || fail "with every ring run met: fmin_mhz row"

test $failures = 0 || { echo "$failures checks of crossings/report.sh failed"; exit 1; }
echo "crossings/report.sh: every check passed"
