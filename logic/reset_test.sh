#!/usr/bin/env bash
# Gain controller reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-build/logic_reset}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done

# compile the bench with the controller
echo "compiling logic/tb_reset.sv" >&2
iverilog -g2012 -Wall -Wno-timescale -I logic -s tb_reset -o "$work/tb_reset.vvp" logic/gainctl.sv logic/tb_reset.sv >&2

# simulate and pass on the one figure
echo "simulating" >&2
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log"
figures=$(grep -E '^unknown_outputs = [0-9]+$' "$work/tb_reset.log" || true)
if [ "$(printf '%s\n' "$figures" | grep -c .)" != 1 ]; then
  echo "error: the bench printed no single unknown_outputs line" >&2
  cat "$work/tb_reset.log" >&2
  exit 1
fi
echo "$figures"
