#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/ctrl/base"
logs="$work/logs/ihp-sg13g2/ctrl/base"

if [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  echo "no OpenROAD flow with ihp-sg13g2 at $FLOW_HOME" >&2
  exit 1
fi
for tool in make yosys openroad tclsh; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# STOCK FLOW
# Every run starts empty, because the flow's make rules do not follow
# changes to the configuration.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
  "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTED CHECK
for corner in slow fast; do
  if ! CTRL_RESULTS="$results" CTRL_CORNER="$corner" CTRL_MEASURED="$work/measured_$corner.tcl" \
    openroad -no_init -exit flow/ctrl_routed.tcl > "$work/routed_$corner.log" 2>&1; then
    tail -20 "$work/routed_$corner.log" >&2
    echo "routed check at $corner failed, see $work/routed_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
tclsh flow/ctrl_report.tcl "$work/measured_slow.tcl" "$work/measured_fast.tcl" > "$work/figures.txt"
cat "$work/figures.txt"
