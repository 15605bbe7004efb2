# opal-pump build, tests and sign-off

PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_PORTS := clk en pre_ok pg led_on bias_en pump_en pre clkp soft_start led_en ready
# configurations only: the locked limits file is included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup ctrl test pytest signoff main logic clean

all: ctrl

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# control logic: stock flow, then its routed netlist as kit cells at transistor level
build/flow/results/sky130hd/opal_ctrl/base/6_final.v: rtl/opal_ctrl.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/timing.tcl
	bash flow/run.sh build/flow

build/ctrl/tt.lib:
	mkdir -p build/ctrl
	cp $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $@

build/ctrl/opal_ctrl_final.json: build/flow/results/sky130hd/opal_ctrl/base/6_final.v build/ctrl/tt.lib flow/final_json.ys
	yosys -q -s flow/final_json.ys

build/ctrl/opal_ctrl.spice: build/ctrl/opal_ctrl_final.json opal_pump/netlist.py
	$(PYTHON) -m opal_pump.netlist $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@ --ports "$(CTRL_PORTS)"

ctrl: build/ctrl/opal_ctrl.spice

logic:
	bash benches/logic_bench.sh
	bash benches/logic_reset.sh

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: ctrl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: setup pytest signoff

# whole macro at typical: figures and a plot of VOUT, the LED current and the sequencer
main: setup ctrl
	signoff sim signoff/opal_pump.toml top --corner tt
	$(PYTHON) -m opal_pump.plot_top build/signoff/opal_pump.sim.top/spec/top/tt doc/plots/top_tt.png

clean:
	rm -rf build
