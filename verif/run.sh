#!/usr/bin/env bash
# Logic bench runner
set -euo pipefail
cd "$(dirname "$0")/.."

bench=${1:?usage: verif/run.sh pwm_bench|pwm_reset}
case $bench in
    pwm_bench) figure=failures ;;
    pwm_reset) figure=unknown_outputs ;;
    *) echo "$bench: no such logic bench" >&2; exit 2 ;;
esac
work=${SIGNOFF_DIR:-build/verif/$bench}
source flow/processor_time.sh
processor_time_on_exit "$bench"
mkdir -p "$work"

# Compile the testbench with the RTL
echo "$bench: compiling with $(iverilog -V 2>&1 | head -1)"
iverilog -g2012 -Wall -o "$work/$bench.vvp" "verif/$bench.sv" rtl/pwm_gen.sv

# Simulate, keeping the printout
echo "$bench: simulating"
status=0
timeout 300 vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 || status=$?
grep -v "^$figure = " "$work/$bench.log" || true
if [ $status -ne 0 ]; then
    echo "$bench: vvp exited with status $status" >&2
    exit 1
fi

# Pass on the figure only from a run that reached its end
count=$(grep -c "^$figure = [0-9][0-9]*$" "$work/$bench.log" || true)
if [ "$count" -ne 1 ] || ! grep -q '\$finish called' "$work/$bench.log"; then
    echo "$bench: the simulation did not finish with one $figure line" >&2
    exit 1
fi
grep "^$figure = " "$work/$bench.log"
