"""Held-level record: the whole macro through a 1 ms LED pulse and a 1 ms hold at 0 mA, with VOUT
read at the end of each. Too long for CI, so make hold runs it at its corners and records it."""

import re
import sys
from pathlib import Path

from . import macro, measure
from .bench_top import PUMP_PERIOD, VOUT_HIGH, VOUT_LOW
from .dc_bench import corner

T_EN = 12e-6
T_LED_ON = 110e-6
T_LED_OFF = T_LED_ON + 1e-3
T_END = T_LED_OFF + 1e-3
VLED = 4.0
# the one-period average is read over the last 10 us of each interval, and its drift over the last 100 us
LAST = 10e-6
DRIFT_SPAN = 100e-6
MAX_STEP = 50e-9


def hold_deck(where, codes):
    timeline = {"t_en": T_EN, "t_led_on": T_LED_ON, "t_led_off": T_LED_OFF, "t_end": T_END, "vled": VLED}
    saves = "v(vout) v(en) v(led_on) v(ready) v(xdut.vea) i(vled_drop)"
    return macro.deck(where, codes, "opal-pump whole macro, 1 ms LED pulse and 1 ms hold", timeline, saves,
                      where["dir"] / "hold.raw", max_step=MAX_STEP)


def figures(vectors):
    time, vout = vectors["time"], vectors["v(vout)"]
    smooth_time, smooth = measure.moving_average(time, vout, PUMP_PERIOD)
    out = {}
    for name, end in (("pulse", T_LED_OFF - 1e-6), ("hold", T_END - PUMP_PERIOD)):
        out[f"vout_{name}_end_v"] = measure.average(time, vout, end - LAST, end)
        out[f"vea_{name}_end_v"] = measure.average(time, vectors["v(xdut.vea)"], end - LAST, end)
        drift = measure.value_at(smooth_time, smooth, end) - measure.value_at(smooth_time, smooth, end - DRIFT_SPAN)
        out[f"drift_{name}_end_mv"] = drift * 1e3
        out[f"vout_{name}_in_band"] = int(VOUT_LOW <= out[f"vout_{name}_end_v"] <= VOUT_HIGH)
    out["iled_pulse_end_ma"] = measure.average(time, vectors["i(vled_drop)"], T_LED_OFF - 1e-6 - LAST, T_LED_OFF - 1e-6) * 1e3
    return out


def main():
    where = corner()
    codes = macro.trimmed(where)
    out = figures(macro.run(where, "hold", hold_deck(where, codes), minutes=600)[0])
    for name, value in out.items():
        print(f"{name} = {value:.6g}")


def record(run, output):
    """Write the figures of a make hold run (its --out folder) into a short record, failures too."""
    rows = []
    for log in sorted(Path(run).glob("spec/hold/*/command.log")):
        found = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text()))
        corner = log.parent.name
        if "vout_hold_end_v" not in found:
            rows.append(f"| {corner} | the run gave no figures (see {log}) | | | | fail |")
            continue
        passed = found["vout_pulse_in_band"] == "1" and found["vout_hold_in_band"] == "1"
        rows.append(f"| {corner} | {float(found['vout_pulse_end_v']):.4f} | {float(found['drift_pulse_end_mv']):+.2f} | "
                    f"{float(found['vout_hold_end_v']):.4f} | {float(found['drift_hold_end_mv']):+.2f} | "
                    f"{'pass' if passed else 'fail'} |")
    if not rows:
        raise SystemExit(f"no hold runs under {run}")
    Path(output).write_text("\n".join([
        "# Held levels",
        "",
        "The whole macro on the schematic, trimmed at 27 C, runs a 1 ms LED pulse at 20 mA (4.0 V LED) and then holds",
        "0 mA for 1 ms. VOUT is averaged over the last 10 us of each, and its drift is the change of the one-period",
        f"average over the last 100 us. VOUT must end inside {VOUT_LOW} to {VOUT_HIGH} V. Made by `make hold`.",
        "",
        "| corner | VOUT, end of pulse (V) | drift (mV) | VOUT, end of hold (V) | drift (mV) | verdict |",
        "|---|---|---|---|---|---|",
        *rows, ""]))


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--record":
        record(sys.argv[2], sys.argv[3])
        sys.exit(0)
    try:
        main()
    except Exception as error:
        print(f"hold bench failed: {error}", file=sys.stderr)
        raise
