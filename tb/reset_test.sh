#!/bin/bash
# Build and run the logic's reset test and its sequence check
set -u
cd "$(dirname "$0")/.."

build=build/rtl/tb
mkdir -p "$build"

sources=(rtl/casweep_ctrl.sv rtl/casweep_reset_sync.sv rtl/casweep_sync.sv rtl/casweep_cal.sv
         rtl/casweep_position.sv rtl/casweep_search.sv rtl/casweep_late_select.sv rtl/casweep_capture.sv)

# Build both tests
echo "reset_test.sh: building with $(iverilog -V 2>&1 | head -n 1)"
iverilog -g2012 -Wall -s reset_test -o "$build/reset_test.vvp" tb/reset_test.sv "${sources[@]}" \
  rtl/casweep_cosim.sv rtl/casweep_steps_cosim.sv || exit 1
iverilog -g2012 -Wall -s ctrl_test -o "$build/ctrl_test.vvp" tb/ctrl_test.sv "${sources[@]}" || exit 1

# Run the sequence check, then the reset test
echo "reset_test.sh: running the sequence check"
vvp -n "$build/ctrl_test.vvp" | tee "$build/ctrl_test.log" | grep -v '^sequence_failures = '
echo "reset_test.sh: running the reset test"
vvp -n "$build/reset_test.vvp" | tee "$build/reset_test.log" | grep -v '^reset_unknown_outputs = '

# Report both figures, and fail when either run ended without its figure
failures=$(grep -m 1 '^sequence_failures = [0-9]' "$build/ctrl_test.log") || { echo "reset_test.sh: the sequence check did not finish"; exit 1; }
unknown=$(grep -m 1 '^reset_unknown_outputs = [0-9]' "$build/reset_test.log") || { echo "reset_test.sh: the reset test did not finish"; exit 1; }
echo "$failures"
echo "$unknown"
