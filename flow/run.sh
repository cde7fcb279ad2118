#!/bin/sh
# Stock OpenROAD flow on readout_ctrl, then its slack and route figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${FLOW_CORES:-2}

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$root/build/flow
fi

# Checks
[ -f "$flow_home/Makefile" ] || { echo "no OpenROAD flow at $flow_home" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set" >&2; exit 1; }
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# A changed config.mk does not rebuild, so every run starts from an empty folder
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s on $cores cores"

python3 "$root/scripts/flow_figures.py" \
  "$work/reports/sky130hd/readout_ctrl/base" "$work/logs/sky130hd/readout_ctrl/base"
