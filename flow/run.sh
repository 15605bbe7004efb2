#!/usr/bin/env bash
# opal_ctrl through the stock OpenROAD flow on sky130hd, then slack at the slow and fast corners
set -euo pipefail
root=$(pwd)
work=$(realpath -m "${1:-$root/build/flow}")
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rm -rf "$work"
mkdir -p "$work"

# yosys-abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_ROOT_DIR="$root" NUM_CORES=2 > "$work/make.log" 2>&1 || { tail -20 "$work/make.log"; exit 1; }

results=$work/results/sky130hd/opal_ctrl/base
for corner in slow fast; do
  case $corner in
    slow) corner_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  RESULTS=$results PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd CORNER_LIB=$corner_lib SDC=$root/flow/constraint.sdc \
    openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1
done

python3 -m opal_pump.flow_report --route "$work/logs/sky130hd/opal_ctrl/base/5_2_route.json" \
  --slow "$work/timing_slow.log" --fast "$work/timing_fast.log"
