#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/ullboost_ctrl/base
logs=$work/logs/ihp-sg13g2/ullboost_ctrl/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
start=$(date +%s)

rm -rf "$work"
mkdir -p "$work"

# rtl to routed layout
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow stopped, see $work/flow.log" >&2
  exit 1
fi

# kit drc on one thread
# density is left to the fill of the chip that takes this block
# run_drc.py also exits 1 when it finds violations, which report.py counts
status=0
"${PYTHON_EXE:-python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=ullboost_ctrl --run_dir="$work/drc" \
  --no_density --mp=1 > "$work/drc.log" 2>&1 || status=$?
if [ "$status" != 0 ] && ! grep -q "Violations were detected" "$work/drc.log"; then
  tail -20 "$work/drc.log" >&2
  echo "drc stopped, see $work/drc.log" >&2
  exit 1
fi

# timing, one liberty corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
      TIMING_SDC=$root/flow/constraint.sdc \
      openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -20 "$work/timing_$corner.log" >&2
    echo "timing at $corner stopped" >&2
    exit 1
  fi
done

# routed netlist through the logic bench, from power-up with every flop unknown
if ! iverilog -g2012 -o "$work/tb_gates" "$root/benches/logic/tb_ullboost_ctrl.sv" "$results/6_final.v" \
    "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" > "$work/gates_compile.log" 2>&1 \
    || ! vvp -n "$work/tb_gates" > "$work/gates.log" 2>&1; then
  tail -20 "$work/gates_compile.log" "$work/gates.log" >&2 || true
  echo "gate-level bench stopped" >&2
  exit 1
fi
gate_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/gates.log")
if [ -z "$gate_failures" ]; then
  echo "gate-level bench printed no failure count" >&2
  exit 1
fi
echo "gate_failures = $gate_failures"

python3 "$root/flow/report.py" \
  --timing slow="$work/timing_slow.log" --timing fast="$work/timing_fast.log" \
  --route-log "$logs/5_2_route.log" --drc "$work/drc/6_final_ullboost_ctrl_full.lyrdb"
echo "flow took $(( $(date +%s) - start )) s"
