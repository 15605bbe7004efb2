"""Whole-macro bench: production trim at 27 C, then the transient from the VDD ramp through
enable, 0 mA, a 20 mA LED pulse and back, with the loop's .ac margin for comparison."""

import re
import sys

import numpy as np

from . import macro, measure
from .dc_bench import LEVELS, ROOT, corner, levels
from .flatten import mosfets, read_subcircuits
from .ngspice import SimulationError, run_batch
from .trim import ILED_TARGET

T_EN = 12e-6
T_LED_ON = 120e-6
T_LED_OFF = 180e-6
T_END = 230e-6
SETTLED = 20e-6
VOUT_LOW, VOUT_HIGH = 4.6075, 4.8925
VLED = 4.0
PUMP_PERIOD = 1e-6
# ten times the ripple left after the one-period average (under 0.1 mV)
RING_FLOOR = 1e-3

TOP_PORTS = ["vdd", "0", "vccd", "clk", "en", "led_on", "trim_ref0", "trim_ref1", "trim_ref2", "trim_ref3",
             "trim_led0", "trim_led1", "trim_led2", "trim_led3", "ready", "cfp", "cfn", "vout", "led", "vref"]
STATES = ["xdut.bias_en", "xdut.pump_en", "xdut.pre", "xdut.soft_start", "ready"]


def analog_devices(where):
    """MOSFETs of the simulated cells, read from the netlist that the run included."""
    subcircuits = read_subcircuits([where["netlist"], *LEVELS, ROOT / "spice" / "opal_pump.spice"])
    # the logic runs on VCCD alone, so its cells are left out of the stress figures
    subcircuits["opal_pump"] = (subcircuits["opal_pump"][0],
                                [words for words in subcircuits["opal_pump"][1] if words[-1].lower() != "opal_ctrl"])
    return list(mosfets(subcircuits, "opal_pump", "xdut", TOP_PORTS))


def top_deck(where, codes, devices):
    nets = sorted({net for device in devices for net in device[2:]} - {"0"} | {"xdut.vea"})
    saves = "v(vout) v(vdd) v(led) v(ready) v(en) v(led_on) i(vdd_source) i(vled_drop) "
    saves += " ".join(f"v({net})" for net in nets) + " " + " ".join(f"v({name})" for name in STATES)
    timeline = {"t_en": T_EN, "t_led_on": T_LED_ON, "t_led_off": T_LED_OFF, "t_end": T_END, "vled": VLED}
    return macro.deck(where, codes, "opal-pump whole-macro transient", timeline, saves, where["dir"] / "top.raw")


def figures(vectors, devices):
    time = vectors["time"]
    vout, iled = vectors["v(vout)"], vectors["i(vled_drop)"]
    idd = -vectors["i(vdd_source)"]
    vdd = vectors["v(vdd)"]
    t_cmd = measure.crossing(time, vectors["v(led_on)"], 0.5 * vectors["v(led_on)"].max(), True, T_LED_ON - 1e-6)
    t_en = measure.crossing(time, vectors["v(en)"], 0.5 * vectors["v(en)"].max(), True, T_EN - 1e-6)
    # settled windows end 1 us ahead of the next command
    zero = (T_LED_ON - SETTLED, T_LED_ON - 1e-6)
    loaded = (T_LED_OFF - SETTLED, T_LED_OFF - 1e-6)
    after = (T_END - SETTLED, T_END)

    out = {}
    iled_mean = measure.average(time, iled, *loaded)
    out["iled_err_pct"] = abs(iled_mean - ILED_TARGET) / ILED_TARGET * 100
    out["iled_ma"] = iled_mean * 1e3
    out["vout_min_v"] = min(measure.window_extreme(time, vout, *window, False) for window in (zero, loaded))
    out["vout_max_v"] = max(measure.window_extreme(time, vout, *window, True) for window in (zero, loaded))
    out["vout_0ma_v"] = measure.average(time, vout, *zero)
    out["vout_20ma_v"] = measure.average(time, vout, *loaded)
    out["vea_0ma_v"] = measure.average(time, vectors["v(xdut.vea)"], *zero)
    out["vea_20ma_v"] = measure.average(time, vectors["v(xdut.vea)"], *loaded)
    out["iled_rise_us"] = measure.rise_time(time, iled, t_cmd, *loaded) * 1e6
    out["iled_settle_err_pct"] = measure.settle_error_pct(time, iled, t_cmd + 2e-6, *loaded)
    out["droop_mv"] = (out["vout_0ma_v"] - measure.window_extreme(time, vout, t_cmd, t_cmd + 20e-6, False)) * 1e3
    out["t_recover_us"] = time_in_band(time, vout, t_cmd, T_LED_OFF) * 1e6
    out["t_inband_us"] = time_in_band(time, vout, t_en, T_LED_ON) * 1e6
    out["iq_ma"] = measure.average(time, idd, *zero) * 1e3
    out["eff_pct"] = (measure.average(time, vout * iled, *loaded) / measure.average(time, vdd * idd, *loaded)) * 100

    # margins read from the ringing, pump ripple averaged out
    smooth_time, smooth = measure.moving_average(time, vout, PUMP_PERIOD)
    for name, window in (("0ma", zero), ("20ma", loaded), ("after", after)):
        out[f"drift_{name}_mv"] = window_drift(smooth_time, smooth, window) * 1e3
    for name, step, stop, window, direction in (("20ma", t_cmd, T_LED_OFF - 1e-6, loaded, -1),
                                                ("0ma", T_LED_OFF, T_END - 1e-6, after, 1)):
        # the end of the window stands for the final value, so a slow tail is no excursion
        ratio = measure.ring_ratio(smooth_time, smooth, step, stop, window[1] - 3e-6, window[1] - 1e-6, RING_FLOOR, direction)
        out[f"pm_ring_{name}_deg"] = measure.phase_margin_from_damping(measure.damping_from_overshoot(ratio))

    nets = {name[2:-1]: value for name, value in vectors.items() if name.startswith("v(")}
    nets["0"] = np.zeros_like(time)
    worst = measure.stress(nets, devices)
    out["vgs_max_v"], out["vds_max_v"], out["body_fwd_max_v"] = worst["vgs"][0], worst["vds"][0], worst["body"][0]
    return out, worst


def time_in_band(time, vout, start, stop):
    """Time from start until VOUT is inside the band for good. A VOUT still outside the band at
    stop never returned, and reads as the whole window, which misses any limit shorter than it."""
    if not VOUT_LOW <= measure.value_at(time, vout, stop) <= VOUT_HIGH:
        print(f"* VOUT is outside {VOUT_LOW} to {VOUT_HIGH} V at {stop * 1e6:.1f} us, so the time to the band "
              f"from {start * 1e6:.1f} us is given as the whole window")
        return stop - start
    return measure.time_inside(time, vout, start, VOUT_LOW, VOUT_HIGH, stop)


def window_drift(smooth_time, smooth, window):
    """Change of the one-period average of VOUT across a settled window, from the period that
    starts the window to the one that ends it."""
    start, stop = window[0] + PUMP_PERIOD / 2, window[1] - PUMP_PERIOD / 2
    return measure.value_at(smooth_time, smooth, stop) - measure.value_at(smooth_time, smooth, start)


def loop_deck(where, seeds, control=()):
    """benches/loop.sp on the run's cells. seeds maps 0ma and 20ma to the VEA that a transient settled
    at, which replaces the first guess of the deck's own search; control lines go in with them."""
    deck = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    body = []
    for line in deck[1:]:
        if line.lower().startswith(".include"):
            continue
        body.append(line)
        if line.strip().lower() == ".control":
            body += [*control, *(f"set vea_seed_{load} = {vea:.6f}" for load, vea in seeds.items())]
    return "\n".join([deck[0], f".include {where['header']}", f".include {where['netlist']}", *levels(where), *body])


def loop_margins(where, seeds):
    """Run the loop deck on the same cells, seeded with the transient's VEA, and read its two margins."""
    path = where["dir"] / "loop_in_top.sp"
    path.write_text(loop_deck(where, seeds))
    log = run_batch(path, where["dir"] / "loop_in_top.log")
    found = dict(re.findall(r"(?m)^(pm_0ma_deg|pm_20ma_deg)\s*=\s*(\S+)", log))
    if set(found) != {"pm_0ma_deg", "pm_20ma_deg"}:
        raise SimulationError("the loop deck printed no margin")
    return float(found["pm_0ma_deg"]), float(found["pm_20ma_deg"])


def save_plot_data(vectors, path):
    """A small copy of the main waveforms on a 20 ns grid, for the datasheet plot."""
    time = vectors["time"]
    grid = np.arange(time[0], time[-1], 20e-9)
    names = ["v(vout)", "i(vled_drop)", "v(cfp)", "v(vdd)", "v(en)", "v(led_on)"] + [f"v({name})" for name in STATES]
    np.savez_compressed(path, time=grid, **{name: np.interp(grid, time, vectors[name]) for name in names})


def main():
    where = corner()
    codes = macro.trimmed(where)
    devices = analog_devices(where)
    vectors = macro.run(where, "top", top_deck(where, codes, devices), minutes=90)[0]
    save_plot_data(vectors, where["dir"] / "top_plot.npz")
    out, worst = figures(vectors, devices)
    pm_0ma, pm_20ma = loop_margins(where, {"0ma": out["vea_0ma_v"], "20ma": out["vea_20ma_v"]})
    out["pm_ac_0ma_deg"], out["pm_ac_20ma_deg"] = pm_0ma, pm_20ma
    out["pm_gap_deg"] = max(abs(pm_0ma - out["pm_ring_0ma_deg"]), abs(pm_20ma - out["pm_ring_20ma_deg"]))
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for kind, (value, device) in worst.items():
        print(f"* worst {kind}: {value:.3f} V at {device}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        raise
