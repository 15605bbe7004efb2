# opal-pump build, tests and sign-off

PYTHON ?= python3
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CTRL_PORTS := clk en pre_ok pg led_on bias_en pump_en pre clkp soft_start led_en ready
# configurations only: the locked limits file is included by them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup ctrl test pytest signoff main logic hold curves crossings clean model-records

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

# drawn bandgap core: the kit's device generators placed by a Magic script
build/gds/opal_bandgap_core.gds: layout/opal_bandgap_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null
	test -s $@

# its picture in doc/plots, drawn by KLayout in the kit's colours
.PHONY: layout-plot
layout-plot: build/gds/opal_bandgap_core.gds
	$(PYTHON_EXE) layout/plot_gds.py $< doc/plots/bandgap_core_layout.png

logic:
	bash benches/logic_bench.sh
	bash benches/logic_reset.sh

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole. At most two runs at once: whole-macro transients side by side
# share the machine's memory bandwidth, and on eight cores four at once took about a third more CPU
# each than two (the case bench: 409 to 435 s against 312 to 325 s), where CI's budget counts CPU.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 2 ] && n=2; echo $$n)
signoff: ctrl build/gds/opal_bandgap_core.gds
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; exit $$status

test: setup pytest signoff

# whole macro at typical: figures and a plot of VOUT, the LED current and the sequencer
main: setup build/gds/opal_bandgap_core.gds
	@mkdir -p build
	bash benches/main.sh

# 1 ms LED pulse and 1 ms hold at 0 mA, outside CI: about three CPU hours a corner
hold: build/gds/opal_bandgap_core.gds
	@mkdir -p build/records
	signoff sim benches/records.toml hold --corner fast_hot,slow_cold -j 2 --out build/records/hold | tee build/records/hold.log
	$(PYTHON) -m opal_pump.bench_hold --record build/records/hold doc/hold.md

# the datasheet's curves, outside CI: two runs at a time, under an hour
CURVES := build/records/curves
curves: build/gds/opal_bandgap_core.gds
	@mkdir -p $(CURVES)
	@date +%s > $(CURVES)/started
	{ signoff sim signoff/opal_pump.toml top --corner tt --out $(CURVES)/top; \
	  signoff sim benches/records.toml curve_loop --corner tt --out $(CURVES)/loop; \
	  signoff sim signoff/opal_pump.toml model --corner tt --out $(CURVES)/model; \
	  signoff sim signoff/opal_pump.toml top --corner tt --at vdd=3.0 --out $(CURVES)/supply_low; \
	} > $(CURVES)/first.log 2>&1 & \
	{ signoff sim benches/records.toml curve_load --corner tt --out $(CURVES)/load; \
	  signoff sim benches/records.toml curve_trim --corner tt,slow_cold,fast_hot -j 1 --out $(CURVES)/trim; \
	  signoff sim signoff/opal_pump.toml top --corner tt --at vdd=3.6 --out $(CURVES)/supply_high; \
	} > $(CURVES)/second.log 2>&1; \
	wait
	cat $(CURVES)/first.log $(CURVES)/second.log
	$(PYTHON) -m opal_pump.plot_curves $(CURVES) doc/curves.md

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_BENCHES := bg_loop bg_start ea_check cmp_check sink_loop ls_check trim pump_check
crossings: build/gds/opal_bandgap_core.gds
	@mkdir -p build/records
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 4 --out build/records/crossings | tee build/records/crossings.log
	$(PYTHON) -m opal_pump.crossings benches/crossings.toml build/records/crossings doc/crossings.md

# EN low and high again with VOUT charged, then the first LED pulse: whole macro at tt, outside CI
.PHONY: reenable
reenable: build/gds/opal_bandgap_core.gds
	@mkdir -p build/records
	signoff sim signoff/opal_pump.toml reenable --corner tt --out build/records/reenable | tee build/records/reenable.log
	$(PYTHON) -m opal_pump.bench_cases write build/records/reenable/spec/reenable/tt doc/reenable.md

clean:
	rm -rf build

# records on the behavioural model, outside CI: trim yield over model parts, droop over the supply and an LED
# pulse train, from the model bench, the trim seeds and two block decks at four corners (about 40 CPU minutes)
MODEL_CORNERS := tt,slow_cold,slow_hot,fast_hot
model-records: build/gds/opal_bandgap_core.gds
	@mkdir -p build/records
	@date +%s > build/records/model_started
	signoff sim signoff/opal_pump.toml model --corner $(MODEL_CORNERS) -j 2 --out build/records/model | tee build/records/model.log
	signoff sim signoff/opal_pump.toml trim --corner $(MODEL_CORNERS) --samples 20 -j 2 --out build/records/model_trim | tee build/records/model_trim.log
	signoff sim benches/model_records.toml dyn_ea dyn_ff --corner $(MODEL_CORNERS) -j 2 --out build/records/model_blocks | tee build/records/model_blocks.log
	$(PYTHON) -m opal_pump.model_records build/records doc/model_records.md
