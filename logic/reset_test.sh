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

# simulate, then check the bench's counts
echo "simulating" >&2
vvp -n "$work/tb_reset.vvp" > "$work/tb_reset.log"
count() {
  { grep -E "^$1 = [0-9]+\$" "$work/tb_reset.log" || true; } | sed 's/.* = //'
}
edges=$(count edges_checked)
wrong=$(count wrong_outputs)
unknown=$(count unknown_outputs)
for value in "$edges" "$wrong" "$unknown"; do
  if [ "$(printf '%s\n' "$value" | grep -c .)" != 1 ]; then
    echo "error: the bench did not print edges_checked, wrong_outputs and unknown_outputs once each" >&2
    cat "$work/tb_reset.log" >&2
    exit 1
  fi
done
echo "checked the outputs at $edges clock edges" >&2

# fail outright on a known but wrong output, which the unknown count does not hold
if [ "$edges" -lt 1 ] || [ "$wrong" != 0 ]; then
  echo "error: $wrong output bits differ from their reset values over $edges edges" >&2
  grep -v ' = ' "$work/tb_reset.log" >&2 || true
  exit 1
fi
echo "unknown_outputs = $unknown"
