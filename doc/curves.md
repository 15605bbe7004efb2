# Datasheet curves

These are the curves behind the datasheet's figures. Each one comes from a named run of `make curves`, which
runs outside CI into build/records/curves, two simulations at a time, and then draws the plots in doc/plots
and writes this file. The whole-macro runs trim the part at 27 C first, as production does. The transistor
figures come from the schematics with junction areas and estimated wire loads, with the bandgap core
simulated from its extracted layout, and the model curve comes from the Python model with the parameters
that the model bench measured in its block runs at tt.

| plot | what it shows | run | from | status |
|---|---|---|---|---|
| top_tt.png | start-up, the LED pulse and the sequencer | `make main`: top at tt | schematic, bandgap core from its extracted layout | kept, not remade by make curves |
| bandgap_core_layout.png | the drawn bandgap core | `make layout-plot`: the GDS that CI builds, drawn by layout/plot_gds.py in KLayout | drawn layout | kept, not remade by make curves |
| curve_load_step_tt.png | VOUT at the 0 to 20 mA LED pulse with its one-period average and the ring and .ac margins, beside the loop gain and phase at 0 and 20 mA | `make curves`: top at tt and curve_loop at tt | schematic, bandgap core from its extracted layout | written |
| curve_iled_temperature.png | LED current from -20 to 85 C at mid codes and after the trim at 27 C, at tt, ss and ff | `make curves`: curve_trim at tt, curve_trim at slow_cold and curve_trim at fast_hot | schematic, bandgap core from its extracted layout | written |
| curve_vout_load_tt.png | mean VOUT against the load on VOUT, model and transistors, and the stepped run | `make curves`: model at tt, curve_load at tt and top at tt | model and schematic, bandgap core from its extracted layout | written |
| curve_efficiency_vdd_tt.png | efficiency at VOUT against VDD at 20 mA | `make curves`: top at tt (--at vdd=3.0), top at tt and top at tt (--at vdd=3.6) | schematic, bandgap core from its extracted layout | written |

The last `make curves` took 44 minutes of wall time, and its runs, one core each, added up to 87 minutes.

## Runs

| run | configuration | bench | corner | folder under build/records/curves | minutes | status |
|---|---|---|---|---|---|---|
| top | signoff/opal_pump.toml | top | tt | top/spec/top/tt | 20.6 | done |
| loop | benches/records.toml | curve_loop | tt | loop/spec/curve_loop/tt | 2.2 | done |
| model | signoff/opal_pump.toml | model | tt | model/spec/model/tt | 3.9 | done |
| load | benches/records.toml | curve_load | tt | load/spec/curve_load/tt | 24.1 | done |
| trim tt | benches/records.toml | curve_trim | tt | trim/spec/curve_trim/tt | 0.8 | done |
| trim slow_cold | benches/records.toml | curve_trim | slow_cold | trim/spec/curve_trim/slow_cold | 0.4 | done |
| trim fast_hot | benches/records.toml | curve_trim | fast_hot | trim/spec/curve_trim/fast_hot | 0.7 | done |
| top at 3.0 V | signoff/opal_pump.toml | top | tt (--at vdd=3.0) | supply_low/spec/top/tt_vdd_3.0 | 17.5 | done |
| top at 3.6 V | signoff/opal_pump.toml | top | tt (--at vdd=3.6) | supply_high/spec/top/tt_vdd_3.6 | 17.1 | done |

## Load step and loop gain

The top bench reads a margin from the ringing of VOUT's one-period average after each LED edge,
and the loop deck gives the .ac margin with MT held, seeded with the VEA that the transient settled
at. The Bode curves are that deck's loop gain at the same two operating points. A step that
settles with no second excursion above the bench's 1 mV floor reads as a damping ratio of one
(76.3 deg), which the table gives as a lower bound.

| load | margin from the ringing | .ac margin (deg) | crossover (kHz) |
|---|---|---|---|
| 0 mA | 76.3 deg or more (no ringing) | 76.8 | 27.3 |
| 20 mA | 76.3 deg or more (no ringing) | 65.6 | 82.1 |

![Load step and loop gain](plots/curve_load_step_tt.png)

## LED current over temperature

The DC trim bench trims each process corner at 27 C and 3.3 V, then reads the LED current at the
corner's supply from -20 to 85 C, at the mid codes and at the trimmed codes.

| corner | codes | mid codes (mA) | trimmed (mA) |
|---|---|---|---|
| tt, 3.3 V | 8/8 | 19.76 to 20.02 | 19.76 to 20.02 |
| ss, res/cap high, 3.0 V | 8/12 | 17.01 to 17.22 | 19.54 to 19.77 |
| ff, res/cap low, 3.6 V | 8/3 | 23.51 to 23.85 | 19.80 to 20.11 |

![LED current over temperature](plots/curve_iled_temperature.png)

## VOUT against load

The stepped run holds the LED off and switches in five bench units on VOUT (a kit poly resistor and
a kit NMOS each), one every 40 us from 120 us. Each step is read over its last 10 us. The LED's
feed-forward is off in this run, while the model's parameters are taken with it on, as in an LED
pulse, and the model is linearised at 20 mA. It therefore compares best with the LED pulses of
the model and top benches. It does not follow the rise of VOUT below 5 mA, which the top bench's
0 mA window shows too. The drift column is the type II loop's slow tail, so a step read 40 us
after its edge still sits a few mV from where it ends.

| run | load (mA) | VOUT, transistors (V) | VOUT, model (V) | model - transistors (mV) | drift over the read (mV) |
|---|---|---|---|---|---|
| stepped load | 0.00 | 4.8115 | 4.7563 | -55.2 | -3.86 |
| stepped load | 4.98 | 4.7509 | 4.7551 | +4.3 | -0.28 |
| stepped load | 9.93 | 4.7376 | 4.7540 | +16.4 | +1.16 |
| stepped load | 14.87 | 4.7307 | 4.7529 | +22.2 | +1.85 |
| stepped load | 19.81 | 4.7267 | 4.7517 | +25.0 | +2.23 |
| stepped load | 24.75 | 4.7244 | 4.7506 | +26.2 | +2.43 |
| model bench, LED pulse | 19.90 | 4.7535 | 4.7517 | -1.8 |  |
| top bench, LED pulse | 19.90 | 4.7424 | 4.7517 | +9.3 |  |

![VOUT against load](plots/curve_vout_load_tt.png)

## Efficiency against supply

The top bench gives the efficiency at VOUT over the settled 20 mA window of the LED pulse.

| VDD (V) | efficiency (%) | LED current (mA) |
|---|---|---|
| 3.0 | 76.3 | 19.91 |
| 3.3 | 69.5 | 19.90 |
| 3.6 | 63.6 | 19.90 |

![Efficiency against supply](plots/curve_efficiency_vdd_tt.png)

