#!/usr/bin/env bash
set -euo pipefail

bench=${1:?usage: benches/icarus_bench.sh BENCH FIGURE}
figure=${2:?usage: benches/icarus_bench.sh BENCH FIGURE}
out=${SIGNOFF_DIR:-build/$bench}
mkdir -p "$out"

for tool in iverilog vvp; do
	command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# COMPILE AND RUN
# The RTL takes its timescale from the bench, so that warning is left out.
iverilog -g2012 -Wall -Wno-timescale -o "$out/$bench.vvp" "benches/$bench.sv" rtl/readout.sv
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"

# FIGURE
count=$(grep -cE "^$figure = [0-9]+$" "$out/$bench.log" || true)
if [ "$count" != 1 ]; then
	echo "$bench: expected one '$figure = N' line, found $count" >&2
	exit 1
fi
