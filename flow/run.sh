#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
cores=$(nproc)
cores=$(( cores < 4 ? cores : 4 ))

# fresh run
# Stale results would be taken as up to date by the flow's make, so the run
# folder is emptied first.
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# sleep power
# ff_100C_1v95 is the kit corner nearest above the sleep row's fast, 70 C, 1.89 V.
sleep_liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
sleep_report=$work/reports/sky130hd/slomar_seq/base/sleep_power.rpt
if ! FLOW_WORK="$work" SLEEP_LIBERTY="$sleep_liberty" SLEEP_REPORT="$sleep_report" \
     openroad -exit -no_init -no_splash flow/sleep_power.tcl > "$work/sleep_power.log" 2>&1; then
  tail -30 "$work/sleep_power.log" >&2
  echo "flow: the sleep power report failed, see $work/sleep_power.log" >&2
  exit 1
fi

python3 flow/figures.py "$work" --sleep-liberty "$sleep_liberty"
