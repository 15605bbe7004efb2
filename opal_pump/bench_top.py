"""Whole-macro bench: production trim at 27 C, then the transient from the VDD ramp through enable,
0 mA, a 20 mA LED pulse with a loop-only load step on it and a second loop-only step at 0 mA, then
the loop's held .ac at the operating points and pump gains that the transient measured."""

import re
import sys

import numpy as np

from . import macro, measure
from .dc_bench import LEVELS, ROOT, corner, levels
from .flatten import mosfets, read_subcircuits
from .ngspice import SimulationError, run_batch
from .trim import ILED_TARGET

T_EN = 12e-6
# The whole-macro run is about 190 us: enable to a settled 0 mA window, the LED pulse, a loop-only
# bench load step on top of the 20 mA load, the LED off, and a smaller loop-only step at 0 mA.
T_LED_ON = 98e-6
T_STEP20 = 121e-6
T_LED_OFF = 141e-6
T_STEP0 = 151e-6
# the 0 mA loop crosses over near 25 kHz, so its step needs a 40 us window
T_END = 191e-6
WINDOW = 9e-6
# the droop is the lowest VOUT over this span from the LED pulse command
DROOP_SPAN = 20e-6
VOUT_LOW, VOUT_HIGH = 4.6075, 4.8925
VLED = 4.0
PUMP_PERIOD = 1e-6
C_OUT = 470e-9
# the loop-only steps: a tenth of the LED load at 20 mA, and at 0 mA about twice the divider's
# current, where the pump's gain is lowest and a larger step would slew
I_STEP = {"20ma": 2e-3, "0ma": 0.5e-3}
# the type II zero's time constant, RZ x CZ of the error amplifier, where the tail fit starts
TAIL_TAU = 79e-6
# the smallest damped cosine that counts as ringing, above the ripple left after the one-period average
RING_FLOOR = 1e-4
# VEA settles with the fast part of the response, so its last 5 us give the new operating point
VEA_AFTER = 5e-6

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
    timeline = {"t_en": T_EN, "t_led_on": T_LED_ON, "t_led_off": T_LED_OFF, "t_end": T_END, "vled": VLED,
                "i_step": I_STEP["20ma"], "t_step_on": T_STEP20, "t_step_off": T_LED_OFF,
                "i_step2": I_STEP["0ma"], "t_step2_on": T_STEP0, "t_step2_off": T_END + 20e-6}
    return macro.deck(where, codes, "opal-pump whole-macro transient", timeline, saves, where["dir"] / "top.raw")


def windows():
    """The settled windows: 0 mA before the LED pulse, 20 mA before the loop-only step on top of it.
    Each ends 1 us ahead of the next command."""
    return (T_LED_ON - 1e-6 - WINDOW, T_LED_ON - 1e-6), (T_STEP20 - 1e-6 - WINDOW, T_STEP20 - 1e-6)


def figures(vectors, devices):
    time = vectors["time"]
    vout, iled = vectors["v(vout)"], vectors["i(vled_drop)"]
    idd = -vectors["i(vdd_source)"]
    vdd = vectors["v(vdd)"]
    vea = vectors["v(xdut.vea)"]
    t_cmd = measure.crossing(time, vectors["v(led_on)"], 0.5 * vectors["v(led_on)"].max(), True, T_LED_ON - 1e-6)
    t_en = measure.crossing(time, vectors["v(en)"], 0.5 * vectors["v(en)"].max(), True, T_EN - 1e-6)
    zero, loaded = windows()

    out = {}
    iled_mean = measure.average(time, iled, *loaded)
    out["iled_err_pct"] = abs(iled_mean - ILED_TARGET) / ILED_TARGET * 100
    out["iled_ma"] = iled_mean * 1e3
    out["vout_min_v"] = min(measure.window_extreme(time, vout, *window, False) for window in (zero, loaded))
    out["vout_max_v"] = max(measure.window_extreme(time, vout, *window, True) for window in (zero, loaded))
    out["vout_0ma_v"] = measure.average(time, vout, *zero)
    out["vout_20ma_v"] = measure.average(time, vout, *loaded)
    out["vea_0ma_v"] = measure.average(time, vea, *zero)
    out["vea_20ma_v"] = measure.average(time, vea, *loaded)
    out["iled_rise_us"] = measure.rise_time(time, iled, t_cmd, *loaded) * 1e6
    out["iled_settle_err_pct"] = measure.settle_error_pct(time, iled, t_cmd + 2e-6, *loaded)
    out["droop_mv"] = droop_mv(time, vout, out["vout_0ma_v"], t_cmd)
    out["t_recover_us"] = time_in_band(time, vout, t_cmd, T_STEP20) * 1e6
    out["t_inband_us"] = time_in_band(time, vout, t_en, T_LED_ON) * 1e6
    out["iq_ma"] = measure.average(time, idd, *zero) * 1e3
    out["eff_pct"] = (measure.average(time, vout * iled, *loaded) / measure.average(time, vdd * idd, *loaded)) * 100

    # pump ripple averaged out
    smooth_time, smooth = measure.moving_average(time, vout, PUMP_PERIOD)
    for name, window in (("0ma", zero), ("20ma", loaded)):
        out[f"drift_{name}_mv"] = window_drift(smooth_time, smooth, window) * 1e3
    # The 0 mA step starts 10 us after the LED turns off, so its gain compares the 5 us before it.
    # A step that cannot be read leaves its own figures out, and the rows that need them fail.
    rings = {}
    for name, step, stop, before in (("20ma", T_STEP20, T_LED_OFF, loaded), ("0ma", T_STEP0, T_END, (T_STEP0 - 5e-6, T_STEP0 - 0.2e-6))):
        try:
            rings[name] = ring_margin(smooth_time, smooth, step, stop)
            out |= {f"{key}_{name}{unit}": value for key, unit, value in ring_figures(rings[name])}
            out[f"gsw_{name}_ma_per_v"] = pump_gain(time, vea, smooth_time, smooth, before, stop, I_STEP[name]) * 1e3
        except measure.MeasureError as error:
            rings.pop(name, None)
            print(f"* the loop-only step at {name} gave no margin or pump gain: {error}")

    nets = {name[2:-1]: value for name, value in vectors.items() if name.startswith("v(")}
    nets["0"] = np.zeros_like(time)
    worst = measure.stress(nets, devices)
    out["vgs_max_v"], out["vds_max_v"] = worst["vgs"][0], worst["vds"][0]
    out["body_fwd_max_v"], out["nmos_fwd_max_v"] = worst["body"][0], worst["nbody"][0]
    return out, worst, rings


def ring_margin(smooth_time, smooth, step, stop):
    """The loop's margin read from the ringing after a loop-only step, against a fit that carries
    the type II tail."""
    return measure.ring_margin(smooth_time, smooth, step - PUMP_PERIOD / 2, stop - 0.5e-6, TAIL_TAU, RING_FLOOR)


def ring_figures(ring):
    """(name, unit, value) of a ring reading: a margin, or its lower bound where nothing rang."""
    if ring.bound:
        return [("pm_ring_min", "_deg", ring.margin_deg), ("ring_drop_mv", "", ring.drop_v * 1e3)]
    return [("pm_ring", "_deg", ring.margin_deg), ("ring_zeta", "", ring.zeta), ("ring_khz", "", ring.ring_hz / 1e3),
            ("ring_drop_mv", "", ring.drop_v * 1e3)]


def pump_gain(time, vea, smooth_time, smooth, window, stop, step):
    """Slope of the pump's average current against VEA across a loop-only step: the step's current,
    corrected for what the output capacitor still takes in each window, over the move of VEA."""
    after = (stop - VEA_AFTER, stop - 0.5e-6)

    def slope(span):
        return window_drift(smooth_time, smooth, span) / (span[1] - span[0] - PUMP_PERIOD)

    current = step + C_OUT * (slope(after) - slope(window))
    move = measure.average(time, vea, *after) - measure.average(time, vea, *window)
    if move <= 0:
        raise measure.MeasureError("VEA did not rise with the load step")
    return current / move


def droop_mv(time, vout, level, command):
    """Droop in mV on an LED pulse: the settled 0 mA level less the lowest VOUT over DROOP_SPAN from
    the command."""
    return (level - measure.window_extreme(time, vout, command, command + DROOP_SPAN, False)) * 1e3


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
    at and, where known, the pump's gain there, which replace the deck's own switched search; control
    lines go in with them."""
    deck = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    lines = []
    for load, (vea, gain) in seeds.items():
        lines.append(f"set vea_seed_{load} = {vea:.6f}")
        if gain is not None:
            lines.append(f"set gsw_seed_{load} = {gain:.6e}")
    body = []
    for line in deck[1:]:
        if line.lower().startswith(".include"):
            continue
        body.append(line)
        if line.strip().lower() == ".control":
            body += [*control, *lines]
    return "\n".join([deck[0], f".include {where['header']}", f".include {where['netlist']}", *levels(where), *body])


def loop_margins(where, seeds):
    """Run the held loop deck on the same cells at the transient's operating points and read its two
    margins."""
    path = where["dir"] / "loop_in_top.sp"
    path.write_text(loop_deck(where, seeds))
    log = run_batch(path, where["dir"] / "loop_in_top.log", minutes=20)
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


def report(out):
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


def main():
    where = corner()
    codes = macro.trimmed(where)
    devices = analog_devices(where)
    vectors = macro.run(where, "top", top_deck(where, codes, devices), minutes=90)[0]
    save_plot_data(vectors, where["dir"] / "top_plot.npz")
    out, worst, rings = figures(vectors, devices)
    report(out)
    for kind, (value, device) in worst.items():
        print(f"* worst {kind}: {value:.3f} V at {device}")

    # a loop deck that fails leaves its own rows without a figure, and every transient figure stands;
    # a load whose step gave no pump gain lets the deck search for it
    seeds = {load: (out[f"vea_{load}_v"], out[f"gsw_{load}_ma_per_v"] * 1e-3 if f"gsw_{load}_ma_per_v" in out else None)
             for load in ("0ma", "20ma")}
    try:
        margins = dict(zip(("0ma", "20ma"), loop_margins(where, seeds)))
    except (SimulationError, ValueError) as error:
        print(f"* held loop deck failed, so pm_ac and pm_gap have no figure: {error}")
        return 0
    report({f"pm_ac_{load}_deg": margin for load, margin in margins.items()})
    if set(rings) == set(margins):
        report({"pm_gap_deg": max(measure.margin_gap(margins[load], rings[load]) for load in margins)})
    else:
        print("* pm_gap has no figure: a loop-only step gave no ring reading")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        raise
