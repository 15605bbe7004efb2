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

RESULTS_TABLE

Every figure above comes from the schematic (no block is drawn yet) and names the bench and corner that made it. The
full list of rows not met yet, each with its measured figure and reason, is `signoff/pending`, which CI prints.

## Set-up and use

The project needs the SKY130 PDK under `PDK_ROOT` (sky130A), ngspice 45 with its shared library and the XSPICE
d_cosim model, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts under `FLOW_HOME`, and `signoff`, the
project's sign-off tool. A run is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make main    # whole macro at typical: prints its figures and writes doc/plots/top_tt.png
make test    # pytest, then signoff run on every configuration in signoff/ (what .ci/run calls)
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
minutes. The whole-macro transient takes about ten minutes a corner with the RTL, so the RTL is what the corners run.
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
