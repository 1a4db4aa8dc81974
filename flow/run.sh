#!/usr/bin/env bash
# Gain controller flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
logs=$work/logs/sky130hd/gainctl/base

say() { echo "flow: $*" >&2; }
fail() { echo "flow: error: $*" >&2; exit 1; }

# check the tools and sources
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "PDK_ROOT has no sky130_fd_sc_hd Liberty"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
for file in logic/gainctl.sv logic/gainctl_table.svh flow/config.mk flow/constraint.sdc; do
  [ -f "$file" ] || fail "missing $file"
done

# start from empty work folders, so that every report comes from this run
rm -rf "$work"
mkdir -p "$work"

# run the stock flow up to the final report
# make runs in build/flow because some steps write into their working folder.
start=$(date +%s)
for stage in synth floorplan place cts route final_report; do
  target=$stage
  [ "$stage" = final_report ] && target=$logs/6_report.log
  say "running $stage"
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" "$target" >>"$work/make.log" 2>&1; then
    tail -n 20 "$work/make.log" >&2
    fail "$stage failed (build/flow/make.log)"
  fi
done
say "flow done in $(( $(date +%s) - start )) s"

# read the figures from the metrics of the route and the final report
python3 - "$logs" <<'PY'
import json, math, sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = {
    "setup_slack_ns": ("6_report.json", ["finish__timing__setup__ws"]),
    "hold_slack_ns": ("6_report.json", ["finish__timing__hold__ws"]),
    "route_violations": ("5_2_route.json", ["detailedroute__route__drc_errors",
                                            "detailedroute__antenna__violating__nets"]),
    "cells": ("6_report.json", ["finish__design__instance__count__stdcell"]),
    "area_um2": ("6_report.json", ["finish__design__instance__area__stdcell"]),
}
values = {}
for name, (report, keys) in figures.items():
    try:
        metrics = json.loads((logs / report).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow: error: cannot read {report}: {error}")
    total = 0.0
    for key in keys:
        value = metrics.get(key)
        # An unconstrained design reports an infinite slack, which is no result.
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or abs(value) >= 1e29:
            sys.exit(f"flow: error: {report} has no number for {key} (found {value!r})")
        total += value
    values[name] = total
for name, value in values.items():
    print(f"{name} = {value:g}")
PY
