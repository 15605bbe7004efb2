#!/usr/bin/env bash
# Reset test of the synthesised opal_ctrl on the kit's cell models in Icarus
set -euo pipefail
work=${SIGNOFF_DIR:-build/ctrl}
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"
cp "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" "$work/tt.lib"
sed "s|build/ctrl/|$work/|g" flow/synth.ys > "$work/synth.ys"
TMPDIR=/tmp yosys -q -s "$work/synth.ys" -l "$work/synth.log" > /dev/null
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/logic_reset.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$work/opal_ctrl.v" benches/opal_ctrl_reset_tb.sv
vvp -n "$work/logic_reset.vvp" | tee "$work/logic_reset.log" | grep -E "^unknown_outputs = "
