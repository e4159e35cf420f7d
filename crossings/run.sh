#!/bin/sh
# usage: crossings/run.sh CONFIG BUILD BENCH...
# runs every bench once at every corner that CONFIG itself names, JOBS runs at a time (2 unless set)
set -eu

config=$1
build=$2
shift 2
test $# -gt 0 || { echo "error: no bench named" >&2; exit 2; }

corners=$(awk '/^\[/ { section = $0 } section == "[[corner]]" && /^name *=/ { sub(/^name *= *"/, ""); sub(/".*/, ""); print }' "$config")
test -n "$corners" || { echo "error: $config names no corner" >&2; exit 2; }

rm -rf "$build"
mkdir -p "$build"

# revision and wall clock for the record
revision=$(git rev-parse --short HEAD)
if test -n "$(git status --porcelain --untracked-files=no)"; then
    revision="$revision with uncommitted changes"
fi
echo "$revision" > "$build/revision"
start=$(date +%s)

for bench in "$@"; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -n 2 -P "${JOBS:-2}" sh -c '
    build=$1 config=$2 bench=$3 corner=$4
    out=$build/$bench-$corner
    echo "$bench at $corner"
    # an unmet row or a failed run ends in a non-zero status, which the .time file keeps for the report
    /usr/bin/time -f "%e %U %S %x" -o "$out.time" \
        signoff sim "$config" "$bench" --corner "$corner" --out "$out" > "$out.log" 2>&1 || true
' run "$build" "$config"

echo "$start $(date +%s) ${JOBS:-2}" > "$build/wall"
