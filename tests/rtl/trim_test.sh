#!/usr/bin/env bash
# trim codes for every ratio and count difference up to 300, the guard, and the band table's centred find
set -euo pipefail
cd "$(dirname "$0")/../.."
work=build/rtl
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on this machine" >&2; exit 1; }
done
iverilog -g2012 -s trim_tb -o "$work/trim.vvp" tests/rtl/trim_tb.sv rtl/*.sv
vvp -n "$work/trim.vvp" > "$work/trim.log" 2>&1 || { cat "$work/trim.log" >&2; exit 1; }

summary=$(grep "^trim_tb checks " "$work/trim.log" || true)
if [[ -z "$summary" ]] || ! grep -q "^trim_tb done$" "$work/trim.log"; then
    cat "$work/trim.log" >&2
    echo "error: the trim test ended without its summary" >&2
    exit 1
fi
grep "^trim_tb: " "$work/trim.log" || true
echo "$summary"
failures=${summary##* }
[[ "$failures" =~ ^[0-9]+$ ]] || { echo "error: garbled summary" >&2; exit 1; }
((failures == 0))
