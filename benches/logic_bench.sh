#!/usr/bin/env bash
# RTL of opal_ctrl against its cycle model in Icarus
set -euo pipefail
work=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$work"
iverilog -g2012 -o "$work/logic_bench.vvp" rtl/opal_ctrl.sv benches/opal_ctrl_tb.sv
vvp -n "$work/logic_bench.vvp" | tee "$work/logic_bench.log" | grep -E "^(checks|failures) = "
grep -q "^failures = " "$work/logic_bench.log"
