#!/usr/bin/env bash
# Writes a provisional tt parameter case for the model from the vco bench's tuning table at tt and the block
# figures typed in below. It is a fixed test input and not the corner's measured parameters: the pump rows,
# the regulator pole, the PFD reset width and the detector threshold are design values, because no bench
# measures them yet. make model-case replaces the case with a model bench run.
set -euo pipefail

if (($# != 2)); then
    echo "usage: $0 TUNING_DAT RUN_NAME > tt.params" >&2
    exit 2
fi
tuning=$1
run=$2
test -s "$tuning" || { echo "error: $tuning is missing or empty" >&2; exit 1; }

cat <<HEADER
# provisional fixed test input, written by model/provisional_case.sh; not the corner's measured parameters
# band rows: vco bench at tt ($run)
# divider latency: lock bench at tt; cml range: cml bench at tt; preset settling: preset bench at tt
# pump rows (code x 2.5 uA both ways), regulator pole, pfd reset and detector threshold: design values of the
# architecture, because no bench measures them yet
corner tt
vdd_v 1.8
ladder_v 0.7 1.0 1.3
filter_r_ohm 8000
filter_c1_f 55e-12
vctrl_c_f 0.95e-12
regulator_pole_hz 5.0e7
pfd_reset_s 3.0e-10
divider_latency_s 7.334e-10
cml_range_hz 2.5e8 1.9773e9
preset_settle_s 7.6e-8
detector_threshold_s 5.0e-10
HEADER

# band vctrl_v frequency_hz vreg_v current_a
awk '
    /^#/ || NF == 0 { next }
    NF != 5 { printf "error: %s line %d has %d fields, 5 expected\n", FILENAME, FNR, NF > "/dev/stderr"; bad = 1; exit 1 }
    { printf "band %d %s %s %s\n", $1, $2, $3, $5; rows++ }
    END { if (!bad && rows < 16) { print "error: fewer than 16 band rows" > "/dev/stderr"; exit 1 } }
' "$tuning"

for code in $(seq 1 31); do
    for vctrl in 0.7 1.0 1.3; do
        awk -v code="$code" -v vctrl="$vctrl" 'BEGIN { printf "pump %d %s %.4g %.4g\n", code, vctrl, code * 2.5e-6, code * 2.5e-6 }'
    done
done
