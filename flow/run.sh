#!/bin/bash
# casweep_ctrl through the stock flow
set -u -o pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/casweep_ctrl/base
platform_lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Check the tools before starting
for tool in make openroad yosys python3; do
  command -v "$tool" > /dev/null || { echo "run.sh: $tool is not on PATH"; exit 1; }
done
[ -d "${FLOW_HOME:-}" ] || { echo "run.sh: FLOW_HOME does not name the flow's folder"; exit 1; }

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow on one thread
# abc writes its scratch files under TMPDIR, which must be a local folder.
echo "run.sh: running the stock flow into build/flow"
TIMEFORMAT='%R %U %S'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 TMPDIR=/tmp finish > "$work/flow.log" 2>&1; } 2> "$work/flow.time"
status=$?
read -r wall user system < "$work/flow.time"
echo "run.sh: flow took $wall s wall and $(python3 -c "print(round($user + $system, 1))") s CPU"
if [ $status -ne 0 ]; then
  tail -n 30 "$work/flow.log"
  echo "run.sh: the flow failed, see build/flow/flow.log"
  exit 1
fi

# Time each corner on its own with the derate
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "run.sh: timing the $corner corner"
  CASWEEP_RESULTS=$results CASWEEP_SDC=$root/flow/constraint.sdc CASWEEP_CORNER=$corner \
    CASWEEP_LIBERTY=$liberty openroad -exit -no_init -threads 1 flow/sta.tcl \
    > "$work/sta_$corner.log" 2>&1 || { echo "run.sh: timing at $corner failed, see build/flow/sta_$corner.log"; exit 1; }
done

# Count the cells
CASWEEP_RESULTS=$results openroad -exit -no_init -threads 1 flow/cells.tcl > "$work/cells.log" 2>&1 \
  || { echo "run.sh: the cell count failed, see build/flow/cells.log"; exit 1; }

# Print the figures, failing on any missing or unread report
python3 -m casweep.flow_report "$work" "$work/logs/ihp-sg13g2/casweep_ctrl/base/5_2_route.log"
