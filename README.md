# opal-pump

opal-pump is a regulated 2x charge-pump LED driver, a hard macro in SKY130 built from the g5v0d10v5 devices, for an
optical heart-rate and proximity sensor chip. From a 3.0 to 3.6 V supply it doubles VDD on an external 100 nF flying
capacitor and regulates VOUT at 4.75 V on an external 470 nF capacitor, and a cascoded NMOS sink holds an external
green or IR LED at 20 mA. The reference and the LED current are trimmed in production at 27 C.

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

The figures below come from `signoff run signoff/opal_pump.toml` as CI runs it, on the schematic, at the
corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C), slow_hot (ss, 3.0 V, 85 C) and fast_hot (ff, 3.6 V, 85 C).
Each row gives its worst value and the corner or sample that set it.

| row | bench | limit | worst | where | status |
|---|---|---|---|---|---|
| LED current error during the pulse, tt (main_tt) | top | 5 % | 0.49 % | tt | met |
| LED current error during the pulse, every corner | top | 5 % | 2.16 % | slow_hot | met |
| lowest VOUT, settled 0 and 20 mA | top | 4.6075 V min | 4.689 V | slow_hot | met |
| highest VOUT, settled 0 and 20 mA | top | 4.8925 V max | 4.796 V | fast_hot | met |
| LED current error after trim, DC bench | trim | 5 % | 2.16 % | slow_hot | met |
| the same over 20 mismatch seeds | trim | 5 % | 2.41 % | fast_hot, seed 19 | met |
| stretch: the same within 3 % | trim | 3 % | 2.41 % | fast_hot, seed 19 | met |
| untrimmed LED current, mid codes | trim | printed | 16.3 to 24.7 mA | over the corners and seeds | printed |
| LED current rise, 10 to 90 % | top | 1 us | 0.20 us | slow_cold | met |
| LED current error 2 us after LED_ON | top | 2 % | 0.13 % | slow_cold | met |
| VOUT droop, 0 to 20 mA | top | 150 mV | 72 mV | slow_hot | met |
| VOUT back inside +/-3 % | top | 10 us | 0 us (never left) | every corner | met |
| loop phase margin, 0 mA | loop | 45 deg min | 74.3 deg | tt | met |
| loop phase margin, 20 mA | loop | 45 deg min | 65.3 deg | slow_cold | met |
| .ac margin against the load-step ringing | top | 15 deg | 11.0 deg | slow_cold | met |
| bandgap loop phase margin | bg_loop | 45 deg min | 64.0 deg | fast_hot | met |
| sink loop phase margin | sink_loop | 45 deg min | 55.4 deg | slow_cold | met |
| bandgap start-up to 1 % | bg_start | 30 us | 10.6 us | slow_hot | met |
| enable to VOUT in band | top | 100 us | 61.8 us | slow_cold | met |
| VDD current, pump running, LED off | top | 1.8 mA | 0.64 mA | tt | met |
| stretch: efficiency at 20 mA | top | 60 % min | 69.7 % | tt | met |
| largest gate voltage | top | 5.5 V | 5.24 V | fast_hot | met |
| largest drain-source voltage | top | 10.5 V | 6.07 V | fast_hot | met |
| largest PMOS junction forward bias | top | 0.3 V | 0.75 V | slow_cold | **missed**, pending |
| model against transistors, mean VOUT at 20 mA | model | 25 mV | 0.21 mV at tt, no figure elsewhere | tt | **open**, pending |
| logic testbench failures | logic_bench | 0 | 0 | RTL | met |
| unknown outputs after reset | logic_reset | 0 | 0 | gate level | met |
| routing violations | flow | 0 | 0 | | met |
| setup / hold slack, slow corner, 5 % derate | flow | 0 ns min | 298.4 / 0.83 ns | ss, 100 C, 1.60 V | met |
| setup / hold slack, fast corner, 5 % derate | flow | 0 ns min | 299.2 / 0.10 ns | ff, -40 C, 1.95 V | met |

Both planted faults (a bandgap compensation capacitor drawn at a ninth of its area, and READY released 6 instead of
64 cycles after enable) are caught. The last line of the run is `SIGNOFF OPEN`: the two rows marked pending, the
drawn bandgap, the four LED channels and two planted faults are still open, as `signoff/pending` says. The loop
deck's held operating point converged only through ngspice's transient fallback at one or more corners (a note of
the run), so its margins rest on that operating point.

## Set-up and use

The project needs the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with its shared library and the XSPICE
d_cosim model, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`, the
project's sign-off tool. A run is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make main    # whole macro at typical: prints its figures and writes doc/plots/top_tt.png
make test    # pytest, then signoff run on every configuration in signoff/ (what .ci/run calls, about an hour on 8 cores)
```

`make main` runs the production trim at 27 C and then the whole-macro transient at the typical corner, and plots VOUT,
the LED current and the sequencer outputs. `make test` installs the Python packages of `requirements.txt`, runs the
unit tests of the trim procedure and the measurements, builds the control logic through the stock OpenROAD flow and
runs `signoff run signoff/opal_pump.toml`.

## How the logic runs in the whole-macro runs

The control logic (`rtl/opal_ctrl.sv`) acts in every whole-macro run as its RTL in Icarus through ngspice's d_cosim,
with bridges at VCCD levels and a 2 kohm output resistance on each output (`rtl/opal_ctrl_cosim.spice`). Its routed
netlist on the kit's sky130_fd_sc_hd cells can also run at transistor level (`make ctrl` writes
`build/ctrl/opal_ctrl.spice`), and it counts correctly there, but it made 100 us of a logic-only run take almost four
minutes. The whole-macro transient takes about 20 minutes a corner with the RTL on a loaded machine, so the RTL is
what the corners run.
The gate-level netlist is checked by the reset test in Icarus.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf cell a file, and the top cell opal_pump |
| rtl/ | the control logic and its d_cosim view |
| benches/ | ngspice decks, the logic testbenches and the bench bodies that the Python benches include |
| opal_pump/ | production trim, measurements, the whole-macro and trim benches, the netlister of the routed logic |
| flow/ | the stock OpenROAD flow of the logic and its timing script |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests, their cases, and planted faults |
| doc/ | datasheet, design review, failures and plots |
