#!/usr/bin/env bash
# Yosys synthesis of the control logic, failing on an error, an inferred latch or a combinational loop
# (optional arguments name another source folder and work folder, to try the check on a bad design)
set -euo pipefail
cd "$(dirname "$0")/../.."
sources=${1:-rtl}
work=${2:-build/rtl}

command -v yosys > /dev/null || { echo "error: yosys is not on this machine" >&2; exit 1; }
mkdir -p "$work"
log=$work/synth.log

if ! yosys -q -l "$log" -p "read_slang $sources/*.sv; hierarchy -top lentick_ctrl; synth; stat" > /dev/null 2>&1; then
    echo "error: yosys failed, see $log" >&2
    grep -i "error" "$log" >&2 || true
    exit 1
fi

# A latch written in always @* survives as a latch cell. One written in always_comb comes out of read_slang as a
# multiplexer fed back on itself, which the check pass reports as a logic loop.
latches=$(grep -c -i -E "latch inferred|\\\$_DLATCH|\\\$dlatch" "$log" || true)
problems=$(awk '/Found and reported [0-9]+ problems/ { total += $4 } END { print total + 0 }' "$log")
warnings=$(grep -c "^Warning:" "$log" || true)
cells=$(awk '/Printing statistics/ { seen = 1 } seen && /^ +[0-9]+ cells$/ { count = $1 } END { print count }' "$log")
if [[ -z "$cells" ]] || ! grep -q "Found and reported" "$log"; then
    echo "error: no cell count or no check pass in $log" >&2
    exit 1
fi
echo "synth_cells = $cells"
echo "synth_latches = $latches"
echo "synth_problems = $problems"
echo "synth_warnings = $warnings"
if ((latches > 0 || problems > 0 || warnings > 0)); then
    grep -i -E "latch inferred|\\\$_DLATCH|\\\$dlatch|^Warning:|logic loop" "$log" >&2
    exit 1
fi
