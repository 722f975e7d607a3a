#!/usr/bin/env bash
set -euo pipefail

bench=${1:?usage: run.sh aer|reset|reset_netlist [seed]}
seed=${2:-1}
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic/$bench}
netlist=${AER_NETLIST:-$root/build/aer/azune_aer.synth.v}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

case $bench in
  aer)           top=azune_aer_tb;       sources=("$root/benches/logic/azune_aer_tb.sv" "$root/rtl/azune_aer.sv") ;;
  reset)         top=azune_aer_reset_tb; sources=("$root/benches/logic/azune_aer_reset_tb.sv" "$root/rtl/azune_aer.sv") ;;
  reset_netlist) top=azune_aer_reset_tb; sources=("$root/benches/logic/azune_aer_reset_tb.sv" "$netlist") ;;
  *) echo "unknown bench $bench" >&2; exit 2 ;;
esac

for file in "${sources[@]}" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  if [[ ! -s $file ]]; then
    echo "missing $file" >&2
    exit 1
  fi
done

mkdir -p "$out"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -I "$root/benches/logic" -s "$top" -o "$out/$bench.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "${sources[@]}"

# vvp can end with status 0 before a bench is through (an early $finish, or no
# events left), so the bench's last line is required.
status=0
vvp -n "$out/$bench.vvp" "+seed=$seed" > "$out/$bench.log" || status=$?
cat "$out/$bench.log"
if (( status != 0 )) || ! grep -qx "end of bench" "$out/$bench.log"; then
  echo "$bench did not finish" >&2
  exit 1
fi
