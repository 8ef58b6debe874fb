#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."
mkdir -p build/logic
log=build/logic/tb_ullboost_ctrl.log
rm -f "$log"

iverilog -g2012 -Wall -o build/logic/tb_ullboost_ctrl benches/logic/tb_ullboost_ctrl.sv rtl/ullboost_ctrl.sv
status=0
vvp -n build/logic/tb_ullboost_ctrl > "$log" || status=$?
cat "$log"
if [ "$status" != 0 ]; then
  echo "vvp stopped with status $status" >&2
  exit 1
fi

# a bench that stopped early prints no count
if [ "$(grep -c '^failures = [0-9][0-9]*$' "$log")" != 1 ]; then
  echo "tb_ullboost_ctrl printed no failure count" >&2
  exit 1
fi
