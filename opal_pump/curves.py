"""Runs behind the datasheet curves (make curves): the loop deck's Bode data, LED current against
temperature, and the whole macro under a stepped load on VOUT."""

import json
import re
import sys
from pathlib import Path

import numpy as np

from . import bench_top, macro, measure, model
from .bench_top import PUMP_PERIOD
from .dc_bench import ROOT, DcBench, corner
from .ngspice import SimulationError, run_batch
from .trim import ILED_TARGET, MID_CODE

LOADS = ("0ma", "20ma")
TEMPS = np.linspace(-20.0, 85.0, 15)

# stepped load: one more unit of about 5 mA every HOLD from T_LOAD, the LED off throughout
T_EN = 12e-6
T_LOAD = 120e-6
HOLD = 40e-6
UNITS = 5
T_END = T_LOAD + UNITS * HOLD
VLED = 4.0
# each step is read over its last 10 us, ending 1 us ahead of the next step
WINDOW = 10e-6
GUARD = 1e-6


class CurveError(ValueError):
    pass


# Readers

def read_figures(path):
    """The `name = value` lines of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no log at {path}")
    found = {}
    for name, text in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()):
        try:
            found[name] = float(text)
        except ValueError:
            raise CurveError(f"{path}: {name} = {text} is not a number") from None
    return found


def figure(found, name, where="the log"):
    if name not in found:
        raise CurveError(f"{where} has no {name}")
    if not np.isfinite(found[name]):
        raise CurveError(f"{where}: {name} is not finite")
    return found[name]


def model_parameters(found):
    """model.Parameters from the param_NAME figures that the model bench prints."""
    values = {name.removeprefix("param_"): value for name, value in found.items() if name.startswith("param_")}
    if not values:
        raise CurveError("the model bench printed no parameters")
    try:
        return model.Parameters.from_mapping(values)
    except model.ModelError as error:
        raise CurveError(f"the model bench's parameters: {error}") from None


def read_bode(path):
    """Frequency, gain (dB) and phase (deg) from a wrdata file of the loop deck's gdb and gph."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"no Bode data at {path}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "gdb", "gph"]:
        raise CurveError(f"{path} does not start with the columns frequency, gdb and gph")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CurveError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2:
        raise CurveError(f"{path} is not a table of three columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise CurveError(f"{path} has a value that is not finite or a frequency that does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


# Stepped load

def step_ends():
    """End of each step's reading window: 0 mA first, then one per unit."""
    return [T_LOAD + index * HOLD - GUARD for index in range(UNITS + 1)]


def step_means(time, vout, iload, vea, ends, window=WINDOW):
    """Mean VOUT, load current and VEA over the window that ends at each time in ends, with the
    change of VOUT's one-period average across that window."""
    smooth_time, smooth = measure.moving_average(time, vout, PUMP_PERIOD)
    steps = []
    for end in ends:
        start = end - window
        drift = (measure.value_at(smooth_time, smooth, end - PUMP_PERIOD / 2)
                 - measure.value_at(smooth_time, smooth, start + PUMP_PERIOD / 2))
        steps.append({"iload_ma": measure.average(time, iload, start, end) * 1e3,
                      "vout_v": measure.average(time, vout, start, end),
                      "vea_v": measure.average(time, vea, start, end),
                      "drift_mv": drift * 1e3})
    return steps


def load_deck(where, codes):
    timeline = {"t_en": T_EN, "t_led_on": T_END + 10e-6, "t_led_off": T_END + 20e-6, "t_end": T_END, "vled": VLED,
                "t_load": T_LOAD, "hold": HOLD}
    return macro.deck(where, codes, "opal-pump whole macro under a stepped load on VOUT", timeline,
                      "v(vout) v(xdut.vea) i(vload)", where["dir"] / "curve_load.raw",
                      extra=[f".include {ROOT / 'benches' / 'curve_load.spice'}"])


def run_load():
    where = corner()
    codes = macro.trimmed(where)
    vectors = macro.run(where, "curve_load", load_deck(where, codes), minutes=90)[0]
    time, vout = vectors["time"], vectors["v(vout)"]
    steps = step_means(time, vout, vectors["i(vload)"], vectors["v(xdut.vea)"], step_ends())
    smooth_time, smooth = measure.moving_average(time, vout, PUMP_PERIOD)
    grid = np.arange(smooth_time[0], smooth_time[-1], 100e-9)
    np.savez_compressed(where["dir"] / "curve_load.npz", time=grid, vout_mean=np.interp(grid, smooth_time, smooth))
    (where["dir"] / "curve_load.json").write_text(json.dumps({"corner": where["name"], "steps": steps}, indent=1))
    for index, step in enumerate(steps):
        for name, value in step.items():
            print(f"{name.replace('_', f'_step{index}_', 1)} = {value:.6g}")


# LED current against temperature

def run_trim():
    where = corner()
    bench = DcBench(where)
    codes = bench.trim()
    untrimmed, trimmed = [], []
    for temp in TEMPS:
        bench.conditions(temp, where["vdd"])
        untrimmed.append(bench.read(MID_CODE, MID_CODE)["iled"] * 1e3)
        trimmed.append(bench.read(codes["ref_code"], codes["led_code"])["iled"] * 1e3)
    result = {"corner": where["name"], "vdd": where["vdd"], "ref_code": codes["ref_code"],
              "led_code": codes["led_code"], "temp": list(TEMPS), "untrimmed_ma": untrimmed, "trimmed_ma": trimmed}
    (where["dir"] / "curve_trim.json").write_text(json.dumps(result, indent=1))
    print(f"ref_code = {codes['ref_code']}")
    print(f"led_code = {codes['led_code']}")
    print(f"iled_untrimmed_min_ma = {min(untrimmed):.5f}")
    print(f"iled_untrimmed_max_ma = {max(untrimmed):.5f}")
    print(f"iled_trimmed_min_ma = {min(trimmed):.5f}")
    print(f"iled_trimmed_max_ma = {max(trimmed):.5f}")
    worst = max(abs(value * 1e-3 - ILED_TARGET) / ILED_TARGET * 100 for value in trimmed)
    print(f"iled_trimmed_err_pct = {worst:.4f}")


# Loop gain and phase

def loop_deck(where, seeds):
    """benches/loop.sp on the corner's cells, seeded with the transient's VEA and pump gain as the
    top bench seeds it, and writing the loop gain and phase at each load."""
    lines = []
    for line in bench_top.loop_deck(where, seeds, ["set wr_singlescale", "set wr_vecnames"]).splitlines():
        lines.append(line)
        if line.strip().startswith("let gph ="):
            lines.append("wrdata curve_loop_{$load}.txt gdb gph")
    if sum(line.startswith("wrdata") for line in lines) != 1:
        raise CurveError("the loop deck no longer computes its phase as `let gph =` once")
    return "\n".join(lines)


def run_loop(top_log):
    where = corner()
    found = read_figures(top_log)
    seeds = {load: (figure(found, f"vea_{load}_v", top_log), figure(found, f"gsw_{load}_ma_per_v", top_log) * 1e-3)
             for load in LOADS}
    deck = where["dir"] / "curve_loop.sp"
    deck.write_text(loop_deck(where, seeds))
    log = run_batch(deck, where["dir"] / "curve_loop.log", minutes=40)
    printed = dict(re.findall(r"(?m)^(pm_\w+_deg|fc_\w+_khz) = (\S+)$", log))
    for load in LOADS:
        for name in (f"pm_{load}_deg", f"fc_{load}_khz"):
            if name not in printed:
                raise SimulationError(f"the loop deck printed no {name}")
            print(f"{name} = {printed[name]}")
        frequency, _, _ = read_bode(where["dir"] / f"curve_loop_{load}.txt")
        print(f"bode_{load}_points = {len(frequency)}")
    for load, vea in seeds.items():
        print(f"vea_seed_{load}_v = {vea:.6g}")


def main(argv):
    if argv == ["trim"]:
        run_trim()
    elif argv == ["load"]:
        run_load()
    elif len(argv) == 2 and argv[0] == "loop":
        run_loop(argv[1])
    else:
        raise SystemExit("usage: python3 -m opal_pump.curves trim | load | loop TOP_COMMAND_LOG")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"curve bench failed: {error}", file=sys.stderr)
        raise
