#!/usr/bin/env bash
# control logic around a crude behavioural ring, from start-up to both calibration failures
set -euo pipefail
cd "$(dirname "$0")/../.."
work=build/rtl
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on this machine" >&2; exit 1; }
done
iverilog -g2012 -s sequence_tb -o "$work/sequence.vvp" tests/rtl/sequence_tb.sv rtl/*.sv
# a zero-delay loop in the testbench would otherwise eat the machine's memory
ulimit -v 4000000
vvp -n "$work/sequence.vvp" > "$work/sequence.log" 2>&1 || { cat "$work/sequence.log" >&2; exit 1; }

grep "^sequence_tb " "$work/sequence.log" | grep -v "^sequence_tb done$" || true
summary=$(grep "^sequence_tb failures " "$work/sequence.log" || true)
if [[ -z "$summary" ]] || ! grep -q "^sequence_tb done$" "$work/sequence.log"; then
    echo "error: the sequence test ended without its summary" >&2
    exit 1
fi
failures=${summary##* }
[[ "$failures" =~ ^[0-9]+$ ]] || { echo "error: garbled summary" >&2; exit 1; }
((failures == 0))
