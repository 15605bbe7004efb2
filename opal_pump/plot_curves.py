"""Datasheet curves from the runs of make curves, and their record."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import measure, model  # noqa: E402
from .bench_top import PUMP_PERIOD, T_LED_ON  # noqa: E402
from .curves import LOADS, CurveError, figure, model_parameters, read_bode, read_figures, step_ends, WINDOW  # noqa: E402

EXTRACTED = "schematic, bandgap core from its extracted layout"
TRIM_CORNERS = {"tt": "tt, 3.3 V", "slow_cold": "ss, res/cap high, 3.0 V", "fast_hot": "ff, res/cap low, 3.6 V"}
SUPPLIES = {3.0: "supply_low/spec/top/tt_vdd_3.0", 3.3: "top/spec/top/tt", 3.6: "supply_high/spec/top/tt_vdd_3.6"}
EFFICIENCY_STRETCH = 60.0
# a Bode curve is read correctly when its phase at the printed crossover gives the printed margin
MARGIN_AGREEMENT = 1.0

# every run of make curves: label, folder under the records folder, configuration, bench, corner
RUNS = [
    ("top", "top/spec/top/tt", "signoff/opal_pump.toml", "top", "tt"),
    ("loop", "loop/spec/curve_loop/tt", "benches/records.toml", "curve_loop", "tt"),
    ("model", "model/spec/model/tt", "signoff/opal_pump.toml", "model", "tt"),
    ("load", "load/spec/curve_load/tt", "benches/records.toml", "curve_load", "tt"),
    *[(f"trim {name}", f"trim/spec/curve_trim/{name}", "benches/records.toml", "curve_trim", name) for name in TRIM_CORNERS],
    ("top at 3.0 V", SUPPLIES[3.0], "signoff/opal_pump.toml", "top", "tt (--at vdd=3.0)"),
    ("top at 3.6 V", SUPPLIES[3.6], "signoff/opal_pump.toml", "top", "tt (--at vdd=3.6)"),
]


def netlist_source(run):
    """What a run simulated, read from the cells that signoff handed it."""
    cells = Path(run) / "cells.spice"
    if not cells.is_file():
        raise CurveError(f"no cells.spice in {run}")
    head = cells.read_text()[:2000]
    return EXTRACTED if "opal_bandgap_core, extracted" in head else "schematic"


def phase_at(frequency, phase, at):
    """Phase at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise CurveError(f"{at:g} Hz lies outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), phase))


def ring_text(margin, bound):
    """The top bench prints a step that shows no ring above its floor as a lower bound of the margin."""
    if bound:
        return f"{margin:.1f} deg or more (no ringing)"
    return f"{margin:.1f} deg"


def ring_reading(top, load):
    """(margin, bound) of the top run's loop-only step at this load."""
    if f"pm_ring_{load}_deg" in top:
        return figure(top, f"pm_ring_{load}_deg", "the top run"), False
    return figure(top, f"pm_ring_min_{load}_deg", "the top run"), True


# Figures

def load_step(records, output):
    top_run, loop_run = records / "top/spec/top/tt", records / "loop/spec/curve_loop/tt"
    top = read_figures(top_run / "command.log")
    loop = read_figures(loop_run / "command.log")
    data = np.load(top_run / "top_plot.npz")
    time_axis, vout = data["time"], data["v(vout)"]
    smooth_time, smooth = measure.moving_average(time_axis, vout, PUMP_PERIOD)

    facts = {}
    for load in LOADS:
        facts[f"ring_{load}"] = ring_reading(top, load)
        facts[f"ac_{load}"] = figure(top, f"pm_ac_{load}_deg", "the top run")
        facts[f"bode_{load}"] = figure(loop, f"pm_{load}_deg", "the curve_loop run")
        facts[f"fc_{load}"] = figure(loop, f"fc_{load}_khz", "the curve_loop run")

    figure_ = plt.figure(figsize=(10, 6))
    grid = figure_.add_gridspec(2, 2, width_ratios=[1.2, 1])
    step = figure_.add_subplot(grid[:, 0])
    gain = figure_.add_subplot(grid[0, 1])
    phase = figure_.add_subplot(grid[1, 1], sharex=gain)
    window = (time_axis >= T_LED_ON - 8e-6) & (time_axis <= T_LED_ON + 45e-6)
    shown = (smooth_time >= T_LED_ON - 8e-6) & (smooth_time <= T_LED_ON + 45e-6)
    step.plot(time_axis[window] * 1e6, vout[window], lw=0.4, color="tab:blue", alpha=0.6, label="VOUT")
    step.plot(smooth_time[shown] * 1e6, smooth[shown], lw=1.4, color="tab:blue", label="one-period average")
    step.axvline(T_LED_ON * 1e6, color="grey", lw=0.8, ls="--")
    step.set_xlabel("time (us)")
    step.set_ylabel("VOUT (V)")
    step.set_title(f"LED pulse, 0 to 20 mA at {T_LED_ON * 1e6:.0f} us")
    step.text(0.97, 0.04, "\n".join(
        f"{load.replace('ma', ' mA')}: ring {ring_text(*facts[f'ring_{load}'])}, .ac {facts[f'ac_{load}']:.1f} deg"
        for load in LOADS) + "\n(rings from the loop-only bench steps after the pulse)",
        transform=step.transAxes, ha="right", va="bottom", fontsize=8,
        bbox={"facecolor": "white", "edgecolor": "grey", "alpha": 0.9})
    step.legend(loc="upper right", fontsize=8)

    for load, colour in zip(LOADS, ("tab:green", "tab:red")):
        frequency, gain_db, phase_deg = read_bode(loop_run / f"curve_loop_{load}.txt")
        crossover = facts[f"fc_{load}"] * 1e3
        margin = 180 + phase_at(frequency, phase_deg, crossover)
        if abs(margin - facts[f"bode_{load}"]) > MARGIN_AGREEMENT:
            raise CurveError(f"the {load} Bode data give {margin:.1f} deg at the crossover, "
                             f"the deck printed {facts[f'bode_{load}']:.1f} deg")
        label = load.replace("ma", " mA")
        gain.semilogx(frequency, gain_db, color=colour, label=label)
        phase.semilogx(frequency, phase_deg, color=colour,
                       label=f"{label}: {facts[f'bode_{load}']:.1f} deg at {facts[f'fc_{load}']:.0f} kHz")
        phase.plot(crossover, phase_at(frequency, phase_deg, crossover), "o", color=colour, ms=4)
    gain.axhline(0, color="grey", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("loop deck, MT held")
    gain.legend(fontsize=8)
    phase.axhline(-180, color="grey", lw=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.legend(fontsize=8, loc="lower left")
    figure_.suptitle("make curves: top and curve_loop at tt, schematic with the bandgap core extracted", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output, dpi=90)
    plt.close(figure_)
    return facts


def led_temperature(records, output):
    figure_, axis = plt.subplots(figsize=(7, 5.5))
    facts = {}
    for (name, label), colour in zip(TRIM_CORNERS.items(), ("tab:blue", "tab:red", "tab:green")):
        found = records / "trim/spec/curve_trim" / name / "curve_trim.json"
        if not found.is_file():
            raise CurveError(f"the curve_trim run at {name} left no curve_trim.json")
        result = json.loads(found.read_text())
        temps = np.asarray(result["temp"])
        axis.plot(temps, result["untrimmed_ma"], ls="--", color=colour, label=f"{label}, mid codes 8/8")
        axis.plot(temps, result["trimmed_ma"], color=colour, marker=".",
                  label=f"{label}, trimmed at 27 C ({result['ref_code']}/{result['led_code']})")
        facts[name] = result
    axis.axhspan(19.0, 21.0, color="tab:green", alpha=0.1, label="20 mA +/- 5 %")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("LED current (mA)")
    axis.set_title("make curves: curve_trim (DC trim bench), schematic with the bandgap core extracted", fontsize=9)
    axis.legend(fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.14))
    figure_.tight_layout()
    figure_.savefig(output, dpi=90)
    plt.close(figure_)
    return facts


def vout_load(records, output):
    model_log = read_figures(records / "model/spec/model/tt/command.log")
    parameters = model_parameters(model_log)
    load_run = records / "load/spec/curve_load/tt"
    found = load_run / "curve_load.json"
    if not found.is_file():
        raise CurveError("the curve_load run left no curve_load.json")
    steps = json.loads(found.read_text())["steps"]
    for step in steps:
        step["model_v"] = model.mean_vout(parameters, max(step["iload_ma"], 0.0) * 1e-3).vout
    top = read_figures(records / "top/spec/top/tt/command.log")

    figure_, (curve, trace) = plt.subplots(1, 2, figsize=(10, 4.2), gridspec_kw={"width_ratios": [1, 1.2]})
    loads = np.linspace(0, 26, 53)
    curve.plot(loads, [model.mean_vout(parameters, load * 1e-3).vout for load in loads], color="tab:orange",
               label="model (parameters of the model run)")
    curve.plot([step["iload_ma"] for step in steps], [step["vout_v"] for step in steps], "o", color="tab:blue",
               label="transistors, stepped load, LED off")
    curve.plot([0, figure(top, "iled_ma", "the top run")],
               [figure(top, "vout_0ma_v", "the top run"), figure(top, "vout_20ma_v", "the top run")],
               "s", mfc="none", color="tab:purple", label="transistors, top bench (LED pulse)")
    curve.plot(figure(model_log, "iled_macro_ma", "the model run"), figure(model_log, "vout_macro_v", "the model run"),
               "^", mfc="none", color="tab:red", label="transistors, model bench (LED)")
    curve.axhspan(4.6075, 4.8925, color="tab:green", alpha=0.1)
    curve.set_xlabel("load current on VOUT (mA)")
    curve.set_ylabel("mean VOUT (V)")
    curve.legend(fontsize=7)

    data = np.load(load_run / "curve_load.npz")
    shown = data["time"] >= 80e-6
    trace.plot(data["time"][shown] * 1e6, data["vout_mean"][shown], lw=1.0)
    for end in step_ends():
        trace.axvspan((end - WINDOW) * 1e6, end * 1e6, color="tab:blue", alpha=0.15)
    trace.set_xlabel("time (us)")
    trace.set_ylabel("VOUT, one-period average (V)")
    trace.set_title("a unit of about 5 mA more every 40 us (shaded: read)", fontsize=9)
    figure_.suptitle("make curves: model and curve_load at tt, model and schematic with the bandgap core extracted",
                     fontsize=9)
    figure_.tight_layout()
    figure_.savefig(output, dpi=90)
    plt.close(figure_)
    led = [("model bench, LED pulse", figure(model_log, "iled_macro_ma", "the model run"),
            figure(model_log, "vout_macro_v", "the model run")),
           ("top bench, LED pulse", figure(top, "iled_ma", "the top run"), figure(top, "vout_20ma_v", "the top run"))]
    led = [(name, load, vout, model.mean_vout(parameters, load * 1e-3).vout) for name, load, vout in led]
    return {"steps": steps, "led": led}


def efficiency(records, output):
    points = {}
    for vdd, folder in SUPPLIES.items():
        found = read_figures(records / folder / "command.log")
        points[vdd] = (figure(found, "eff_pct", f"the top run at {vdd} V"), figure(found, "iled_ma", f"the top run at {vdd} V"))
    figure_, axis = plt.subplots(figsize=(6, 4))
    supplies = sorted(points)
    axis.plot(supplies, [points[vdd][0] for vdd in supplies], "o-")
    for vdd in supplies:
        axis.annotate(f"{points[vdd][0]:.1f} %", (vdd, points[vdd][0]), textcoords="offset points", xytext=(0, 6),
                      ha="center", fontsize=8)
    axis.set_xlim(supplies[0] - 0.1, supplies[-1] + 0.1)
    axis.axhline(EFFICIENCY_STRETCH, color="grey", ls="--", lw=0.8, label="stretch row, 60 % at 3.3 V")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("efficiency at VOUT (%)")
    axis.set_title("make curves: top at tt and at 3.0 and 3.6 V, LED at 20 mA,\n"
                   "schematic with the bandgap core extracted", fontsize=9)
    axis.legend(fontsize=8, loc="lower left")
    figure_.tight_layout()
    figure_.savefig(output, dpi=90)
    plt.close(figure_)
    return {"points": points}


# name, what it shows, runs, drawing function
PLOTS_MADE = [
    ("curve_load_step_tt.png", "VOUT at the 0 to 20 mA LED pulse with its one-period average and the ring and "
     ".ac margins, beside the loop gain and phase at 0 and 20 mA", ["top", "loop"], load_step),
    ("curve_iled_temperature.png", "LED current from -20 to 85 C at mid codes and after the trim at 27 C, at tt, "
     "ss and ff", [f"trim {name}" for name in TRIM_CORNERS], led_temperature),
    ("curve_vout_load_tt.png", "mean VOUT against the load on VOUT, model and transistors, and the stepped run",
     ["model", "load", "top"], vout_load),
    ("curve_efficiency_vdd_tt.png", "efficiency at VOUT against VDD at 20 mA", ["top at 3.0 V", "top", "top at 3.6 V"],
     efficiency),
]


# Record

def run_rows(records):
    rows = {}
    for label, folder, config, bench, corner in RUNS:
        run = records / folder
        log, started = run / "command.log", run / "command.log.cmd"
        minutes = ""
        if log.is_file() and started.is_file():
            minutes = f"{(log.stat().st_mtime - started.stat().st_mtime) / 60:.1f}"
        try:
            found = read_figures(log)
            status = "done" if found and "bench failed" not in log.read_text() else "failed, no figures"
            source = netlist_source(run)
        except CurveError as error:
            status, source = f"failed: {error}", ""
        rows[label] = (config, bench, corner, folder, minutes, source, status)
    return rows


def table(header, rows):
    return [f"| {' | '.join(header)} |", "|" + "---|" * len(header), *[f"| {' | '.join(row)} |" for row in rows]]


def record_text(runs, made, elapsed):
    plots = [
        ("top_tt.png", "start-up, the LED pulse and the sequencer", "`make main`: top at tt", EXTRACTED,
         "kept, not remade by make curves"),
        ("bandgap_core_layout.png", "the drawn bandgap core",
         "`make layout-plot`: the GDS that CI builds, drawn by layout/plot_gds.py in KLayout",
         "drawn layout", "kept, not remade by make curves"),
    ]
    for name, what, labels, _ in PLOTS_MADE:
        failed = [label for label in labels if runs[label][6] != "done"]
        status = made[name][0]
        if failed:
            status += f" (failed runs: {', '.join(failed)})"
        sources = sorted({runs[label][5] for label in labels if runs[label][5]})
        if name == "curve_vout_load_tt.png":
            sources = ["model", *sources]
        named = [f"{runs[label][1]} at {runs[label][2]}" for label in labels]
        run_text = "`make curves`: " + " and ".join([", ".join(named[:-1]), named[-1]] if len(named) > 1 else named)
        plots.append((name, what, run_text, " and ".join(sources) or "unknown", status))

    lines = [
        "# Datasheet curves",
        "",
        "These are the curves behind the datasheet's figures. Each one comes from a named run of `make curves`, which",
        "runs outside CI into build/records/curves, two simulations at a time, and then draws the plots in doc/plots",
        "and writes this file. The whole-macro runs trim the part at 27 C first, as production does. The transistor",
        "figures come from the schematics with junction areas and estimated wire loads, with the bandgap core",
        "simulated from its extracted layout, and the model curve comes from the Python model with the parameters",
        "that the model bench measured in its block runs at tt.",
        "",
        *table(["plot", "what it shows", "run", "from", "status"], plots),
        "",
        f"The last `make curves` took {elapsed / 60:.0f} minutes of wall time, and its runs, one core each, added up to "
        f"{sum(float(row[4]) for row in runs.values() if row[4]):.0f} minutes.",
        "",
        "## Runs",
        "",
        *table(["run", "configuration", "bench", "corner", "folder under build/records/curves", "minutes", "status"],
               [(label, *runs[label][:5], runs[label][6]) for label in runs]),
        "",
    ]
    lines += figures_text(made)
    return "\n".join(lines) + "\n"


def figures_text(made):
    lines = []
    status, facts = made["curve_load_step_tt.png"]
    if facts:
        lines += ["## Load step and loop gain", "",
                  "The top bench reads a margin from the ringing of VOUT's one-period average after each LED edge,",
                  "and the loop deck gives the .ac margin with MT held, seeded with the VEA that the transient settled",
                  "at. The Bode curves are that deck's loop gain at the same two operating points. A step that",
                  "settles with no second excursion above the bench's 1 mV floor reads as a damping ratio of one",
                  "(76.3 deg), which the table gives as a lower bound.", "",
                  *table(["load", "margin from the ringing", ".ac margin (deg)", "crossover (kHz)"],
                         [(load.replace("ma", " mA"), ring_text(*facts[f'ring_{load}']), f"{facts[f'ac_{load}']:.1f}",
                           f"{facts[f'fc_{load}']:.1f}") for load in LOADS]), "",
                  "![Load step and loop gain](plots/curve_load_step_tt.png)", ""]
    status, facts = made["curve_iled_temperature.png"]
    if facts:
        lines += ["## LED current over temperature", "",
                  "The DC trim bench trims each process corner at 27 C and 3.3 V, then reads the LED current at the",
                  "corner's supply from -20 to 85 C, at the mid codes and at the trimmed codes.", "",
                  *table(["corner", "codes", "mid codes (mA)", "trimmed (mA)"],
                         [(TRIM_CORNERS[name], f"{result['ref_code']}/{result['led_code']}",
                           f"{min(result['untrimmed_ma']):.2f} to {max(result['untrimmed_ma']):.2f}",
                           f"{min(result['trimmed_ma']):.2f} to {max(result['trimmed_ma']):.2f}")
                          for name, result in facts.items()]), "",
                  "![LED current over temperature](plots/curve_iled_temperature.png)", ""]
    status, facts = made["curve_vout_load_tt.png"]
    if facts:
        lines += ["## VOUT against load", "",
                  "The stepped run holds the LED off and switches in five bench units on VOUT (a kit poly resistor and",
                  "a kit NMOS each), one every 40 us from 120 us. Each step is read over its last 10 us. The LED's",
                  "feed-forward is off in this run, while the model's parameters are taken with it on, as in an LED",
                  "pulse, and the model is linearised at 20 mA. It therefore compares best with the LED pulses of",
                  "the model and top benches. It does not follow the rise of VOUT below 5 mA, which the top bench's",
                  "0 mA window shows too. The drift column is the type II loop's slow tail, so a step read 40 us",
                  "after its edge still sits a few mV from where it ends.", "",
                  *table(["run", "load (mA)", "VOUT, transistors (V)", "VOUT, model (V)", "model - transistors (mV)",
                          "drift over the read (mV)"],
                         [("stepped load", f"{step['iload_ma']:.2f}", f"{step['vout_v']:.4f}", f"{step['model_v']:.4f}",
                           f"{(step['model_v'] - step['vout_v']) * 1e3:+.1f}", f"{step['drift_mv']:+.2f}")
                          for step in facts["steps"]]
                         + [(name, f"{load:.2f}", f"{vout:.4f}", f"{predicted:.4f}", f"{(predicted - vout) * 1e3:+.1f}", "")
                            for name, load, vout, predicted in facts["led"]]), "",
                  "![VOUT against load](plots/curve_vout_load_tt.png)", ""]
    status, facts = made["curve_efficiency_vdd_tt.png"]
    if facts:
        lines += ["## Efficiency against supply", "",
                  "The top bench gives the efficiency at VOUT over the settled 20 mA window of the LED pulse.", "",
                  *table(["VDD (V)", "efficiency (%)", "LED current (mA)"],
                         [(f"{vdd}", f"{eff:.1f}", f"{iled:.2f}") for vdd, (eff, iled) in sorted(facts["points"].items())]),
                  "", "![Efficiency against supply](plots/curve_efficiency_vdd_tt.png)", ""]
    return lines


def write(records, doc):
    records = Path(records)
    made = {}
    for name, _, _, draw in PLOTS_MADE:
        output = Path(doc).parent / "plots" / name
        try:
            made[name] = ("written", draw(records, output))
        except Exception as error:
            output.unlink(missing_ok=True)
            plt.close("all")
            made[name] = (f"failed: {error}", None)
            print(f"curves: {name} failed: {error}", file=sys.stderr)
    # from the start of the target to the last run's end
    started = records / "started"
    ends = [log.stat().st_mtime for log in records.glob("*/spec/*/*/command.log")]
    elapsed = max(ends) - float(started.read_text()) if started.is_file() and ends else float("nan")
    Path(doc).write_text(record_text(run_rows(records), made, elapsed))
    return all(status == "written" for status, _ in made.values())


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m opal_pump.plot_curves RECORDS_FOLDER DOC")
    sys.exit(0 if write(*sys.argv[1:]) else 1)
