#!/usr/bin/env bash
# SAR place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
work=$root/build/flow
cores=${NUM_CORES:-2}

# Start from an empty folder, so no old result is read
rm -rf "$work"
mkdir -p "$work"
cd "$root"

# Run the stock flow from synthesis to the final layout
echo "flow: ORFS in $work on $cores cores"
start=$(date +%s.%N)
/usr/bin/time -f 'flow: ORFS wall %e s, CPU user %U s, system %S s' -o "$work/time.txt" \
  make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1 \
  || { cat "$work/time.txt" 2>/dev/null; tail -n 30 "$work/flow.log"; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }
cat "$work/time.txt"

# Time each corner alone on the final layout
results=$work/results/ihp-sg13g2/sar/base
reports=$work/reports/ihp-sg13g2/sar/base
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing the $corner corner alone"
  CORNER=$corner LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init -no_splash -threads 1 "$root/flow/corner.tcl" \
    > "$reports/7_corner_$corner.rpt" 2>&1 \
    || { tail -n 20 "$reports/7_corner_$corner.rpt"; echo "flow: timing at $corner failed" >&2; exit 1; }
done

awk -v start="$start" -v end="$(date +%s.%N)" 'BEGIN { printf "flow: done in %.0f s wall\n", end - start }'
