#!/usr/bin/env bash
# reference cycles with an unknown output of lentick_ctrl after reset, under seeded random inputs
# (an optional argument names another source folder, to try the test on a bad design)
set -euo pipefail
cd "$(dirname "$0")/../.."
sources=${1:-rtl}
reset_seed=20261222
reset_cycles=30000
work=${RESET_WORK:-build/rtl}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on this machine" >&2; exit 1; }
done

if ! iverilog -g2012 -s reset_tb -o "$work/reset.vvp" tests/rtl/reset_tb.sv "$sources"/*.sv > "$work/reset_compile.log" 2>&1; then
    cat "$work/reset_compile.log" >&2
    echo "error: the reset test does not compile" >&2
    exit 1
fi

ulimit -v 4000000
if ! vvp -n "$work/reset.vvp" +seed=$reset_seed +cycles=$reset_cycles > "$work/reset.log" 2>&1; then
    cat "$work/reset.log" >&2
    echo "error: the reset test crashed" >&2
    exit 1
fi

# the summary line must be there and must cover every cycle asked for
summary=$(grep "^reset_tb cycles " "$work/reset.log" || true)
if [[ -z "$summary" ]] || ! grep -q "^reset_tb done$" "$work/reset.log"; then
    cat "$work/reset.log" >&2
    echo "error: the reset test ended without its summary" >&2
    exit 1
fi
read -r _ _ cycles _ unknown _ <<< "$summary"
if [[ ! "$cycles" =~ ^[0-9]+$ || ! "$unknown" =~ ^[0-9]+$ || "$cycles" -ne "$reset_cycles" ]]; then
    echo "error: garbled summary: $summary" >&2
    exit 1
fi
echo "reset_unknowns = $unknown"
