#!/usr/bin/env bash
# seq through the stock flow, then its timing at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/seq/flow
config=$root/benches/seq_flow/config.mk
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT SEQ_ROOT=$root

fail() {
  echo "seq_flow: $*"
  exit 1
}

# Check the tools and the flow
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || fail "missing tool $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the stock flow"

# Run each stage in a fresh work folder
rm -rf "$work"
mkdir -p "$work"
flow=(make -f "$FLOW_HOME/Makefile" -C "$work" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)
for stage in synth floorplan place cts route finish; do
  echo "seq_flow: $stage"
  "${flow[@]}" "$stage" >"$work/$stage.log" 2>&1 || { tail -n 20 "$work/$stage.log"; fail "stage $stage failed, log $work/$stage.log"; }
done

results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base
reports=$work/reports/ihp-sg13g2/seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || fail "missing $file"
done

# Count the violations of the detailed route: shorts and spacing, then antennas
drc=$(grep -o 'Number of violations = [0-9]*' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
antenna=$(grep -o 'Found [0-9]* net violations' "$logs/5_2_route.log" | tail -n 1 | grep -o '[0-9][0-9]*' || true)
[ -n "$drc" ] || fail "no violation count in $logs/5_2_route.log"
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"
marked=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
echo "seq_flow: route, $drc violations in the log, $marked in the DRC report, $antenna nets over the antenna rule"

# Time each corner alone from the final database
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
setup=
hold=
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/timing_$corner.log
  SEQ_LIBERTY=$lib/sg13g2_stdcell_$corner.lib SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef \
    SEQ_SDC=$root/benches/seq_flow/constraint.sdc \
    openroad -no_init -no_splash -exit "$root/benches/seq_flow/timing.tcl" >"$log" 2>&1 || fail "timing at $corner failed, log $log"
  corner_setup=$(awk '/^worst slack max/ {print $4}' "$log")
  corner_hold=$(awk '/^worst slack min/ {print $4}' "$log")
  [[ "$corner_setup" =~ ^-?[0-9.]+$ && "$corner_hold" =~ ^-?[0-9.]+$ ]] || fail "no slack in $log"
  grep -q '^\[ERROR' "$log" && fail "errors in $log"
  echo "seq_flow: $corner, worst setup slack $corner_setup ns, worst hold slack $corner_hold ns"
  setup=$(printf '%s\n' $setup $corner_setup | sort -g | head -n 1)
  hold=$(printf '%s\n' $hold $corner_hold | sort -g | head -n 1)
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + marked + antenna))"
