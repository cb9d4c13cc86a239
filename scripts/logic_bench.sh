#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_bench.sh  closed-loop AGC bench in Icarus
# ------------------------------------------------------------------------------
# Failed checks leave the exit status at zero, because sign-off judges the
# printed failures figure. A failed build or run, or a missing figure, does not.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic_bench}
mkdir -p "$folder"
cd "$folder"

# build
rm -f logic_bench.vvp logic_bench.log logic_step.txt
if ! iverilog -g2012 -Wall -Wno-timescale -o logic_bench.vvp \
        "$root/model/logic_bench.sv" "$root/rtl/agc_ctrl.sv" "$root/model/rfvga_model.sv" \
        > compile.log 2>&1; then
    cat compile.log
    echo "logic_bench: compile failed" >&2
    exit 1
fi

# run
status=0
vvp -n logic_bench.vvp +params="$root/tests/cases/model_narrow_window.txt" > logic_bench.log 2>&1 || status=$?
cat logic_bench.log
if [ "$status" -ne 0 ]; then
    echo "logic_bench: vvp ended with status $status" >&2
    exit 1
fi

# figures
for figure in checks failures; do
    if ! grep -Eq "^$figure = [0-9]+$" logic_bench.log; then
        echo "logic_bench: no $figure line" >&2
        exit 1
    fi
done
if [ ! -s logic_step.txt ]; then
    echo "logic_bench: no step record" >&2
    exit 1
fi
