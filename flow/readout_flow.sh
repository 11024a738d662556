#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/readout_flow}")/orfs
results=$work/results/sky130hd/readout/base
reports=$work/reports/sky130hd/readout/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
	command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work"
export READOUT_ROOT=$root

run_flow() {
	local log=$1
	shift
	if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@" >"$work/$log" 2>&1; then
		tail -n 40 "$work/$log" >&2
		echo "flow step failed, see $work/$log" >&2
		exit 1
	fi
}

# PLACE AND ROUTE
start=$SECONDS
run_flow finish.log finish

# DRC
# The flow's KLayout deck asks for four threads, so a copy with one is run.
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" >"$work/sky130hd.lydrc"
grep -q '^threads(1)$' "$work/sky130hd.lydrc" || { echo "DRC deck has no threads(4) line to replace" >&2; exit 1; }
run_flow drc.log drc KLAYOUT_DRC_FILE="$work/sky130hd.lydrc"
echo "flow took $((SECONDS - start)) s of wall time"

# FIGURES
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"; do
	[ -f "$file" ] || { echo "missing flow output: $file" >&2; exit 1; }
done
drc_count=$(cat "$reports/6_drc_count.rpt")
[[ $drc_count =~ ^[0-9]+$ ]] || { echo "unreadable DRC count: $drc_count" >&2; exit 1; }

DRC_COUNT=$drc_count run_flow report.log run RUN_SCRIPT="$root/flow/report.tcl"
grep -E 'corner:|^routing |^(setup_slack_ns|hold_slack_ns|violations) = ' "$work/report.log"
for figure in setup_slack_ns hold_slack_ns; do
	[ "$(grep -cE "^$figure = -?[0-9.]+$" "$work/report.log")" = 2 ] || { echo "missing $figure lines" >&2; exit 1; }
done
grep -qE '^violations = [0-9]+$' "$work/report.log" || { echo "missing violations line" >&2; exit 1; }
