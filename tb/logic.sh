#!/bin/bash
# Logic bench: reset test, sequence check and the cocotb bench around the model
set -u
cd "$(dirname "$0")/.."

# Run the Icarus reset test and the sequence check
bash tb/reset_test.sh || { echo "logic.sh: the reset test or the sequence check did not finish"; exit 1; }

# Run the cocotb bench and keep its figure
mkdir -p build/rtl/cocotb
python3 tb/logic_bench.py > build/rtl/cocotb/bench.log 2>&1
status=$?
grep -E '^logic (bench|_bench)|^logic_bench.py: ' build/rtl/cocotb/bench.log | grep -v '^logic_bench.py: building'
[ $status -eq 0 ] || { echo "logic.sh: the cocotb bench did not finish, see build/rtl/cocotb/bench.log"; exit 1; }
grep -m 1 '^failures = [0-9]' build/rtl/cocotb/bench.log || { echo "logic.sh: the cocotb bench printed no failure count"; exit 1; }
