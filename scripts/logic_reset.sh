#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_reset.sh  reset test of the AGC logic, RTL and gates
# ------------------------------------------------------------------------------
# Unknown outputs leave the exit status at zero, because sign-off judges the
# printed unknown_outputs figure. A failed synthesis, build or run does not.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic_reset}
mkdir -p "$folder"
cd "$folder"
rm -f agc_ctrl_gates.v logic_reset.vvp logic_reset.log

# Generic gates from Yosys, renamed so that the test runs both views at once.
if ! yosys -q -l synth.log -p "read_slang $root/rtl/agc_ctrl.sv; synth -flatten -top agc_ctrl; \
        rename agc_ctrl agc_ctrl_gates; write_verilog -noattr agc_ctrl_gates.v" > /dev/null 2>&1; then
    tail -20 synth.log
    echo "logic_reset: synthesis failed" >&2
    exit 1
fi
if [ ! -s agc_ctrl_gates.v ]; then
    echo "logic_reset: yosys wrote no agc_ctrl_gates.v" >&2
    exit 1
fi

# build
if ! iverilog -g2012 -Wno-timescale -o logic_reset.vvp "$root/tests/logic_reset_tb.sv" \
        "$root/rtl/agc_ctrl.sv" agc_ctrl_gates.v "$(yosys-config --datdir)/simcells.v" > compile.log 2>&1; then
    cat compile.log
    echo "logic_reset: compile failed" >&2
    exit 1
fi

# run
status=0
vvp -n logic_reset.vvp > logic_reset.log 2>&1 || status=$?
cat logic_reset.log
if [ "$status" -ne 0 ]; then
    echo "logic_reset: vvp ended with status $status" >&2
    exit 1
fi
if ! grep -Eq "^unknown_outputs = [0-9]+$" logic_reset.log; then
    echo "logic_reset: no unknown_outputs line" >&2
    exit 1
fi
