#!/usr/bin/env bash
# Runs the lock bench at tt with the behavioural stand-ins swapped for transistor cells one group at a time,
# cumulatively, so that each step shows the loop still locks with one more block on transistors.
set -euo pipefail
cd "$(dirname "$0")/../.."

steps=("" "filter" "bias" "pump" "pfd" "tspc_div" "outbuf" "cml2cmos" "cml_div2" "regulator" "ring bands")
cells=(bias pfd pump filter regulator ring bands cml_div2 cml2cmos tspc_div outbuf)

swapped=()
for step in "${!steps[@]}"; do
    swapped+=(${steps[$step]})
    views=build/swap/views$step
    rm -rf "$views" && mkdir -p "$views"
    for cell in "${cells[@]}"; do
        source=benches/behavioural/$cell.spice
        [[ " ${swapped[*]} " == *" $cell "* ]] && source=cells/$cell.spice
        ln -s "$PWD/$source" "$views/$cell.spice"
    done
    echo "$step ${swapped[*]:-none}"
done | xargs -P "${JOBS:-4}" -L 1 bash -c '
    step=$0
    out=build/swap/run$step
    signoff sim signoff/lentick.toml lock --corner tt -D views=build/swap/views$step --out $out > build/swap/step$step.log 2>&1 || true
    printf "step %s, on transistors: %s\n" "$step" "$*"
    grep -E "^(calibration|trim|loop equations|last 10)|^ *(locked|spe_ps|power_mw|cpu_s) *=" $out/spec/lock/tt/command.log || echo "  no figures, see $out"
'
