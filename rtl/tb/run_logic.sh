#!/bin/sh
# Calibration logic: sweep testbench and reset test in Icarus
# usage: rtl/tb/run_logic.sh WORK_DIR   (from the project's root)
set -eu

work=${1:?usage: run_logic.sh WORK_DIR}
mkdir -p "$work"

# compile
iverilog -g2012 -o "$work/sweep.vvp" rtl/mekloop_cal.sv rtl/tb/clock_gate.sv rtl/tb/replica_timer.sv rtl/tb/mekloop_cal_tb.sv
iverilog -g2012 -o "$work/reset.vvp" rtl/mekloop_cal.sv rtl/tb/clock_gate.sv rtl/tb/replica_timer.sv rtl/tb/mekloop_cal_reset_tb.sv

# simulate
vvp -n "$work/sweep.vvp" > "$work/sweep.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"
grep -E '^(FAIL|UNKNOWN|RESTART)' "$work/sweep.log" "$work/reset.log" || true

# A figure that a run did not print fails the bench, because a run that
# stopped early has checked nothing after that point.
figure() {
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1")
    if [ -z "$value" ] || [ "$(printf '%s\n' "$value" | wc -l)" -ne 1 ]; then
        echo "no single figure $2 in $1" >&2
        exit 1
    fi
    echo "$value"
}

sweep_failures=$(figure "$work/sweep.log" failures)
restart_failures=$(figure "$work/reset.log" restart_failures)
unknown_outputs=$(figure "$work/reset.log" unknown_outputs)

echo "failures = $((sweep_failures + restart_failures))"
echo "unknown_outputs = $unknown_outputs"
