#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic_flow.sh  agc_ctrl through the stock flow, three figures
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make sta python3; do
  command -v "$tool" >/dev/null || { echo "logic_flow: missing tool: $tool" >&2; exit 1; }
done

# Under sign-off the flow's reports stay in the run folder beside the figures.
# The folder is emptied first, so every run starts from the RTL.
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(realpath -m "$SIGNOFF_DIR")/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
config=$root/flow/config.mk
flow=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$config"
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2)
start=$(date +%s)
if ! "${flow[@]}" finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "logic_flow: the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

logs=$work/logs/sky130hd/agc_ctrl/base
results=$work/results/sky130hd/agc_ctrl/base

# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------
# The Liberty of each corner comes from config.mk through the flow's print-%.
corner_args=()
for corner in slow fast; do
  key=$(tr a-z A-Z <<< "$corner")_LIB_FILES
  line=$("${flow[@]}" -s "print-$key")
  liberty=${line#"$key: "}
  [ "$line" != "$liberty" ] && [ -n "$liberty" ] || { echo "logic_flow: no $key in $config" >&2; exit 1; }
  for file in $liberty "$results/6_final.v" "$results/6_final.spef"; do
    [ -f "$file" ] || { echo "logic_flow: missing $file" >&2; exit 1; }
  done
  STA_CORNER=$corner STA_LIBERTY=$liberty STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit flow/corner_sta.tcl > "$work/sta_$corner.rpt" 2>&1 \
    || { tail -20 "$work/sta_$corner.rpt" >&2; echo "logic_flow: OpenSTA failed at $corner" >&2; exit 1; }
  corner_args+=(--corner "$corner=$work/sta_$corner.rpt")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 scripts/flow_figures.py --route-metrics "$logs/5_2_route.json" \
  --final-metrics "$logs/6_report.json" "${corner_args[@]}"
