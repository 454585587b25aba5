#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
default_work=$root/build/flow
[ -n "${SIGNOFF_DIR:-}" ] && default_work=$SIGNOFF_DIR/flow
work=$(realpath -m "${1:-$default_work}")
platform_dir=$flow_home/platforms/ihp-sg13g2

# The flow empties its work folder, so keep it out of the kit and the sources.
case $work in
  "$(realpath -m "$flow_home")"*) echo "flow: $work is inside the flow's own folder" >&2; exit 1 ;;
  "$root"/build/*) ;;
  "$root"*) echo "flow: $work is in the source tree, outside build/" >&2; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" SAHWO_ROOT="$root" \
     WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed (log in $work/flow.log)" >&2
  exit 1
fi

# SLACK PER CORNER, ROUTING DRC AND ANTENNAS
results=$work/results/ihp-sg13g2/sahwo_bandcal/base
export SAHWO_ODB=$results/6_final.odb
export SAHWO_SDC=$results/6_final.sdc
export SAHWO_SLOW_LIB=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export SAHWO_FAST_LIB=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SAHWO_RCX=$platform_dir/rcx_patterns.rules
export SAHWO_WORK=$work
(cd "$work" && openroad -no_init -no_splash -exit "$root/flow/figures.tcl") > "$work/figures.log" 2>&1 || {
  tail -n 30 "$work/figures.log" >&2
  echo "flow: the figures script failed" >&2
  exit 1
}

names="setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns violations"
for name in $names; do
  line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$" "$work/figures.log" | tail -n 1) || {
    echo "flow: no figure $name in $work/figures.log" >&2
    exit 1
  }
  echo "$line"
done
