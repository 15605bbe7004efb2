# opal-pump

opal-pump is a regulated 2x charge-pump LED driver, a hard macro in SKY130 built from the g5v0d10v5 devices, for an
optical heart-rate and proximity sensor chip. From a 3.0 to 3.6 V supply it doubles VDD on an external 100 nF flying
capacitor and regulates VOUT at 4.75 V on an external 470 nF capacitor, and a cascoded NMOS sink holds an external
green or IR LED at 20 mA. The reference and the LED current are trimmed in production at 27 C. The bandgap core
(pnp array, resistor strings and their taps, trim selector and the core amplifier's pair and mirror) is drawn in
Magic and every bench simulates its extraction; the other blocks are schematics with junction areas and estimated
wire loads.

The regulation works on the transfer switch MT itself. MT is the output device of a current mirror whose
diode-connected replica shares its source on the flying capacitor's top plate, so the error amplifier sets the charge
delivered in each phase 2 rather than a switch resistance. That bounds every start-up and load current and leaves the
output capacitor as the plant.

```
 VCCD (1.8 V)              VDD (3.0-3.6 V)                     flying / VOUT domain (to 7.2 V)
 CLK ──┐                  ┌──────────────┐ clock, precharge ┌──────────────────────────────┐── CFP
 EN  ──┤ opal_ctrl        │ opal_level_  │ soft start, ...  │ opal_pump_stage              │── CFN
 LED_ON┤ sequencer,       │ shift x14    │─────────────────>│ M1 M2 M3 MT, VWELL, flying   │── VOUT ─> LED anode
 TRIM ─┤ CLK/2, READY     │              │                  │ latch, non-overlap drivers   │
       └─> READY   <──────┼── PRE_OK, PG └──────┬───────┘    └──────────▲───────────────────┘
                          │                     │ trim                  │ MTG, VWELL, PH2
                    ┌─────┴────────┐ VREF ┌─────▼──────────┐ VEA ┌──────┴─────────┐
                    │ opal_bandgap │─────>│ opal_error_amp │────>│ opal_gate_drive│<── soft start, LED_ON feed-forward
                    │ 1:8 pnp,     │      │ type II, 200 uA│     │ V-I, replica   │
                    │ tap trim,    │      │ divider        │     └────────────────┘
                    │ VREF buffer  │IPTAT └────────────────┘    opal_comparator x2 (PRE_OK, PG)
                    └──────────────┴─────>┌──────────────┐
                                          │ opal_led_sink│<── LED cathode
                                          └──────────────┘
```

## Results

The figures below come from `signoff run` as CI runs it, on a clean clone of commit f8e2cda, at the corners tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss, 3.0 V, 85 C) and fast_hot (ff, 3.6 V, 85 C). Every figure
is from the schematics with junction areas and estimated wire loads, with the bandgap core simulated from its
extracted layout; the rows marked extracted judge the drawn core alone. Each row gives its worst value and the
corner or sample that set it. The stretch rows are met at tt: efficiency at 20 mA 69.7 %, and the LED current
within 3 % over the 20 seeds (2.51 % at worst).

| row | bench | limit | worst | where | status |
|---|---|---|---|---|---|
| LED current error during the pulse, tt (main_tt) | top | 5 % | 0.48 % | tt | met |
| LED current error during the pulse, every corner | top | 5 % | 2.30 % | slow_cold | met |
| lowest VOUT, settled 0 and 20 mA | top | 4.6075 V min | 4.709 V | slow_hot | met |
| highest VOUT, settled 0 and 20 mA | top | 4.8925 V max | 4.831 V | fast_hot | met |
| LED current error after trim, DC bench | trim | 5 % | 2.30 % | slow_cold | met |
| the same over 20 mismatch seeds | trim | 5 % | 2.51 % | fast_hot, sample 14 | met |
| LED current rise, 10 to 90 % | top | 1 us | 0.18 us | slow_cold | met |
| LED current error 2 us after LED_ON | top | 2 % | 0.06 % | slow_cold | met |
| VOUT droop, 0 to 20 mA | top | 150 mV | 96 mV | fast_hot | met |
| VOUT droop, 0 to 20 mA, pulse 15 us after READY after a re-enable with VOUT at 4.82 V (own row) | case_reenable_pulse | 150 mV | 136 mV (121 mV at fast_hot) | tt | met |
| VOUT back inside +/-3 % | top | 10 us | 0.0 us | tt | met |
| loop phase margin, 0 mA, held .ac at the transient's point | top | 45 deg min | 72.3 deg | fast_hot | met |
| loop phase margin, 20 mA, held .ac at the transient's point | top | 45 deg min | 64.2 deg | tt | met |
| .ac margin against the loop-only steps' ringing | top | 15 deg | 1.4 deg | tt | met |
| bandgap loop phase margin, macro configuration | bg_loop | 45 deg min | 63.6 deg | fast_hot | met |
| sink loop phase margin | sink_loop | 45 deg min | 55.4 deg | slow_cold | met |
| VREF buffer phase margin, pin open (own row) | vref_loop | 45 deg min | 55.2 deg | fast_hot | met |
| VREF buffer phase margin, production meter (own row) | vref_loop | 45 deg min | 87.0 deg | fast_hot | met |
| bandgap start-up to 1 % | bg_start | 30 us | 9.0 us | slow_hot | met |
| enable to VOUT in band | top | 100 us | 70.0 us | slow_cold | met |
| VDD current, pump running, LED off | top | 1.8 mA | 0.76 mA | tt | met |
| largest gate voltage | top | 5.5 V | 4.75 V | fast_hot | met |
| largest drain-source voltage | top | 10.5 V | 5.87 V | fast_hot | met |
| largest PMOS junction forward bias | top | 0.3 V | 0.253 V | slow_cold | met |
| largest NMOS junction forward bias (own row) | top | 0.3 V | 0.242 V | fast_hot | met |
| model against transistors, mean VOUT at 20 mA | model | 25 mV | 3.25 mV | slow_cold | met |
| model: LED current error that TRIM_LED leaves (own row) | ladder | 2.5 % | 1.74 % | slow_cold | met |
| bandgap loop phase margin, drawn core (opal_bandgap) | bg_loop | 45 deg min | 63.6 deg | fast_hot | met, extracted |
| short PRECHARGE (VOUT at 2.3 V): PMOS, NMOS junction, gate, drain-source (own rows) | case_short_pre | 0.3, 0.3, 5.5, 10.5 V | 0.244, 0.250, 4.49, 5.41 V | tt; slow_cold | met |
| EN falling 3.5 us into PRECHARGE: PMOS, NMOS junction, gate, drain-source (own rows) | case_en_abort | 0.3, 0.3, 5.5, 10.5 V | 0.165, 0.241, 3.79, 3.84 V | fast_hot | met |
| re-enable with VOUT charged: PMOS, NMOS junction, gate, drain-source (own rows) | case_reenable | 0.3, 0.3, 5.5, 10.5 V | 0.248, 0.223, 4.75, 5.87 V | fast_hot | met |
| EN-low decay of VOUT: PMOS, NMOS junction, gate, drain-source (own rows) | case_reenable | 0.3, 0.3, 5.5, 10.5 V | 0.274, 0.146, 3.89, 5.21 V | slow_cold; fast_hot | met |
| EN falling exactly on a CLK edge: PMOS, NMOS junction, gate, drain-source (own rows) | case_en_edge | 0.3, 0.3, 5.5, 10.5 V | 0.265, 0.172, 4.20, 5.87 V | slow_cold; fast_hot | met |
| flying latch set either way at first enable: PMOS, NMOS junction, gate, drain-source (own rows) | case_latch | 0.3, 0.3, 5.5, 10.5 V | 0.134, 0.250, 3.13, 3.25 V | slow_cold | met |
| LED open through a 100 us LED_ON: VOUT lowest, highest, PMOS, NMOS junction, gate, drain-source (own rows) | case_open_led | 4.6075 V min, 4.8925 V max, 0.3, 0.3, 5.5, 10.5 V | 4.747, 4.779, 0.211, 0.269, 4.205, 5.858 V | slow_cold; fast_hot | met |
| logic testbench failures | logic_bench | 0 | 0 | RTL | met |
| unknown outputs after reset | logic_reset | 0 | 0 | gate level | met |
| routing violations | flow | 0 | 0 | | met |
| setup / hold slack, slow corner, 5 % derate | flow | 0 ns min | 298.4 / 0.83 ns | ss, 100 C, 1.60 V | met |
| setup / hold slack, fast corner, 5 % derate | flow | 0 ns min | 299.2 / 0.10 ns | ff, -40 C, 1.95 V | met |

The last line of `signoff run` is `SIGNOFF PASS` for both the macro and the drawn core, and all four planted faults
are caught: a bandgap compensation capacitor drawn at a ninth of its area (bg_pm), READY released 6 instead of 64
cycles after enable (logic_bench), one segment of the TRIM_LED string drawn at twice its length (led_trim_residue),
and one of the eight pnp units of the drawn core left off its net (lvs). `signoff/pending` holds two items: the
four LED channels, which are not built yet, and the droop of the re-enable pulse at the slow corners, which CI
does not run for that row. Run alone on the schematic, case_reenable_pulse reads 157 mV at slow_hot and 159 mV at
slow_cold against the 150 mV limit: at 3.0 V the feed-forward is a smaller share of the 20 mA load, and the V-I
converter climbs further from its floor. The row itself runs at tt and fast_hot, where it is met.

With the LED open, VOUT stays at or above its level at LED_ON through the pulse (4.747 V at slow_cold, 4.750 V at
fast_hot), where the run of commit 0badcc7 fell to 4.701 V at fast_hot. That run's waveforms were not kept, so the
change was not traced to one of the circuit changes since.

The loop's margin is read twice in the top bench. The held .ac gives pm_0ma and pm_20ma at the operating points and
pump gains that the transient measured. The transient adds loop-only bench load steps, 2 mA on top of the 20 mA
load and 0.5 mA at 0 mA, and reads their ringing against a fit that carries the type II zero's slow tail (RZ x CZ,
79 us). At 20 mA the steps ring at 76 to 98 kHz and read 64.8 to 67.3 degrees, against 64.2 to 67.9 degrees of .ac.
At 0 mA nothing rings above the 0.1 mV floor, so the reading is a bound, at least 71.6 to 72.4 degrees, against
72.3 to 75.8 degrees of .ac. The gap is 0.1 to 1.4 degrees, the largest at tt. The CI run of commit 2567aac, on the
same circuit with ngspice's default solver in place of KLU, read a ring of 63 to 65 kHz at the slow corners and a
gap of 5.9 degrees at slow_cold (70.2 against 64.3 degrees): the ring reading moves by several degrees with the
solver's round-off alone, so the gap carries that spread.

PMOS junction forward bias is 0.220 to 0.253 V over the corners, the worst M3 (XM3_1 in the pump stage) at
slow_cold: 0.047 V under the limit, short of the 0.05 V margin that the design review of revision 5 asked for (U9).
Two design changes took it from 0.273 V to 0.249 V and later fixes moved it back to 0.253 V; they are in
doc/failures.md.

The model is compared with the macro held in RUN: the sequencer's outputs sit at their RUN levels, and the run
starts at the model's VEA on the error amplifier's zero capacitor, so that it settles in 10 us where a whole
start-up leaves the type II zero's tail in the window for hundreds of microseconds. The crossings (`make
crossings`, doc/crossings.md) were run again on this circuit: 44 of 44 met. The held-level record (`make hold`,
doc/hold.md), the re-enable record (doc/reenable.md), the model's own records (doc/model_records.md) and the
datasheet's curves (doc/curves.md) were made on earlier circuits and were not run again on this one.

## Sign-off in CI

`.ci/run` runs `make test`: the Python packages of `requirements.txt`, the pytest tests, the stock OpenROAD flow of
the control logic, the GDS of the bandgap core, and then `signoff run` on both configurations in signoff/, at most
two benches at once. signoff/opal_bandgap.toml (kind analog) checks the drawn core alone: DRC, LVS, extraction,
`bg_pm` on the extraction at every corner, and the planted layout fault. signoff/opal_pump.toml (kind models) holds
every locked row, the project's own rows (NMOS junctions, the start-up, re-enable and open-LED cases, the VREF
buffer and the model's LED trim residue), and the other three planted faults.

CPU time is counted in yardsticks: `../shared/tools/cpu-yardstick`, run once on the idle machine before the run,
took 24.16 s here. A clean-clone `.ci/run` of commit f8e2cda, under `time` with an empty HOME on this 8-core
machine, took 109.7 minutes of wall time and 12,929 CPU seconds (213.3 user and 2.2 sys minutes), which is 535
yardsticks. This machine's speed moved during the run: the yardstick took 18.96 s on the idle machine just after
it, which would make the same run 682 yardsticks, and the top bench's transient took 1,658 and 1,692 s at tt and
slow_cold in the first hour against 1,416 and 1,427 s at slow_hot and fast_hot later, for about the same number of
time points (85,500 to 87,600). The shares below are each run's wall time in that CI run, which on one thread is
its CPU time, with two benches running side by side throughout, counted at 24.16 s.

| bench | what | runs | CPU, yardsticks |
|---|---|---|---|
| top | trim, then 191 us of the whole macro (VDD ramp, enable, 0 mA, a 43 us LED pulse with a 2 mA loop-only step on it, 0 mA with a 0.5 mA loop-only step), then the held .ac at the transient's operating points | 4 corners | 270 (the transient 59 to 70 a corner) |
| case_open_led | whole macro charged and enabled with the LED open, through a 100 us LED_ON from READY and 10 us after it (about 144 us) | fast_hot, slow_cold | 109 (53 and 56) |
| case_reenable_pulse | whole macro from VOUT charged to 4.82 V: enable, READY, and a 20 us LED pulse 15 us after READY (about 70 us) | tt, fast_hot | 44 (22 a corner) |
| model | trim, block runs, the model's figures, then 20 us of the macro held in RUN at 20 mA (the last 10 us read), started at the model's operating point | 4 corners | 41 |
| trim | production trim and the DC bench | 4 corners, and 20 seeds at each | 22 |
| case_short_pre, case_en_abort, case_reenable, case_en_edge, case_latch | whole-macro transients of 5 to 30 us from an operating point next to each event | the corners each row names | 28 |
| ladder | every TRIM_LED code at 27 C and the model's LED trim residue | 4 corners | 1 |
| bg_loop, bg_start, sink_loop, vref_loop | block decks | 4 corners, bg_loop also on the drawn core | 2 |
| logic_bench, logic_reset, flow | RTL bench, gate-level reset test, stock OpenROAD flow | once | 6 |
| faults, pytest, builds | each fault reruns its row; the tests, the logic flow's build and the bandgap GDS | | the rest, about 12 |

By this count the run is inside the budget of 600 yardsticks, but the top bench's longest transient, 1,692 s at
slow_cold, is 70.03 yardsticks, just over the 70 allowed for one simulation (the other corners 59 to 69). By the
yardstick taken after the run neither holds (682 in all, the transients 75 to 89), so the total is met only by the
count taken before it, with the machine at its slowest, and the limit for one simulation is not met. The CI run of
commit 5a2b46e, the same circuit with the default solver and a 40 us held run in the model bench, was stopped at
its 2 hours; this run's whole-macro benches took about a fifth less CPU than on the default solver
(case_reenable_pulse at tt, run side by side: 605 against 762 s) and the model bench's held run half the time
points.

No simulation is repeated across benches. The held .ac at the end of the top bench takes its operating points (VEA
over the settled 0 and 20 mA windows) and the pump's gain (the loop-only step's current, corrected for what the
output capacitor takes, over the move of VEA) from its own transient, so it runs no switched search. It falls back
to the search only for a load whose step gave no gain, and then says so. xtrtol 5 and the 20 ns largest step of
the whole-macro runs are as before, so the edges that set the junction figures are resolved as before.

## Set-up and use

The project needs the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with its shared library and the XSPICE
d_cosim model, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts under `FLOW_HOME`, Magic and Netgen,
and `signoff`, the project's sign-off tool. A run is signed off only when the last line that `signoff run` prints is
`SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make main       # whole macro at typical: prints progress and its figures, writes doc/plots/top_tt.png
make test       # pytest, the logic flow, the bandgap GDS, then signoff run on every configuration (what .ci/run calls)
make crossings  # each block's shortest bench at the crossings of the ranges, writes doc/crossings.md
make reenable   # whole macro with EN low and high again while VOUT is charged, then an LED pulse: doc/reenable.md
make hold       # 1 ms LED pulse and 1 ms hold at 0 mA at fast_hot and slow_cold: doc/hold.md (hours)
make curves     # the datasheet's curves: doc/curves.md and doc/plots/curve_*.png (about 45 minutes)
make model-records  # trim yield, droop and ripple over the supply, and pulse trains on the model: doc/model_records.md
make layout-plot    # the picture of the drawn bandgap core, doc/plots/bandgap_core_layout.png
```

`make main` runs the production trim at 27 C, the whole-macro transient and the loop margins at the typical corner,
prints a line a minute while it runs, and writes the plot whatever the rows do. Tried as a new user would (a fresh clone, an
empty HOME, while CI ran beside it) it took 17.1 minutes of wall time and 984 CPU seconds, 73 yardsticks. A missed row is reported at the end
and sets the exit status after the plot is written. The crossings, re-enable, hold, curves and model-records targets
are records too long for CI. They run through their own configurations in benches/ and write their results into
doc/, failures too.

## How the logic runs in the whole-macro runs

The control logic (`rtl/opal_ctrl.sv`) acts in every whole-macro run as its RTL in Icarus through ngspice's d_cosim,
with bridges at VCCD levels and a 2 kohm output resistance on each output (`rtl/opal_ctrl_cosim.spice`). Its routed
netlist on the kit's sky130_fd_sc_hd cells can also run at transistor level (`make ctrl` writes
`build/ctrl/opal_ctrl.spice`), and it counts correctly there, but it made 100 us of a logic-only run take almost four
minutes, so the RTL is what the corners run. The gate-level netlist is checked by the reset test in Icarus.

ngspice lowers trtol to 1 as soon as a deck holds an XSPICE device. The whole-macro decks set it back to 5 with
`xtrtol`, which takes about 40 % off the run. At tt the figures stayed within a few millivolts of a trtol 1 run,
while 7 stepped over a flying-capacitor edge and read a false 5.2 V gate stress. The whole-macro decks also ask for
ngspice's KLU solver, which halves the factor and solve time of the same time points: on case_reenable_pulse at tt
it took 605 CPU s against 762 s on the default solver, run side by side, with every figure within 0.1 mV. In the CI
run two figures moved more than that against the run of commit 2567aac on the default solver: the ring reading of
the loop-only steps (several degrees, see above) and the PMOS junction of the EN-low decay at slow_cold, 0.267 V to
0.274 V. The model bench's figure moved with its shorter held run (2.76 to 3.25 mV at slow_cold), and every other
figure of the tables moved by at most one in the last digit given.

## Layout

![bandgap core](doc/plots/bandgap_core_layout.png)

`layout/opal_bandgap_core.tcl` places the kit's device generators in Magic. The 1:8 pnp array is common-centroid,
3 x 3 with the single device in the centre and a ring of dummies. R1 sits at the centroid of the two interleaved R2
strings, every bar at 2.85 um with dummy bars at the ends, and the 16-tap TRIM_REF tree sits above the strings. The
core amplifier's pair and mirror are each an ABBA row with guard rings. The core is 25,873 um2. The GDS is built by
`make` and never committed, and `make layout-plot` draws the picture above from it in KLayout.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf cell a file, and the levels above them (opal_bandgap, the top cell opal_pump) |
| rtl/ | the control logic and its d_cosim view |
| layout/ | the Magic script of the bandgap core and the script that draws its picture |
| benches/ | ngspice decks, bench bodies, the logic testbenches and the configurations of the records |
| opal_pump/ | production trim, measurements, the Python benches, the model, the netlister of the routed logic |
| flow/ | the stock OpenROAD flow of the logic and its timing script |
| signoff/ | the two sign-off configurations, the copies of the locked limits and the pending list |
| tests/ | pytest tests, their cases, and planted faults |
| doc/ | datasheet, design review, failures, records and plots |
