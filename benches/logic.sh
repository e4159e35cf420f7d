#!/usr/bin/env bash
# logic bench: the Icarus reset test, then the self-checking cases around the loop model
set -euo pipefail
cd "$(dirname "$0")/.."
run=${SIGNOFF_DIR:?the logic bench runs under signoff, which sets SIGNOFF_DIR}

RESET_WORK=$run/reset tests/rtl/reset_test.sh
mkdir -p "$run/cases"
build/bin/lentick-model logic tests/cases/model "$run/cases"
