"""Whole-macro start-up and re-enable cases, each a short transient from an operating point near its event."""

import json
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench_top, macro, measure
from .bench_top import analog_devices
from .dc_bench import ROOT, DcBench, corner
from .flatten import read_subcircuits
from .trim import ILED_TARGET

# bench clock: rising edges cross half of VCCD 2.5 ns after each 500 ns mark
CLOCK_EDGE = 2.5e-9
CLOCK_PERIOD = 500e-9
PUMP_PERIOD = 1e-6
T_EN = 0.2e-6
NEVER = 1.0
VLED = 4.0
C_OUT = 470e-9
LOAD_OHMS = 220.0
# drop of the bench charger's diode at the 0.1 to 0.2 mA that VOUT draws with EN low, at 27 C
CHARGER_DROP = 0.14

VOUT_CHARGED = 4.75
# VOUT after about 8 ms of EN low, just under PRE_OK's 2.4 V
VOUT_SHORT_PRE = 2.3
# VOUT passes 2.4 V about 0.6 us into PRECHARGE at 80 mA; 1 us allows for a slow corner
PRE_OK_DELAY = 1e-6
EN_OFF_IN_PRECHARGE = 3.5e-6
EN_OFF_TOLERANCE = 0.3e-6
# EN falls in the middle of the fifth phase 2, clear of the clock edges
EN_OFF_IN_RUN = 4.25e-6
# EN falling on a CLK edge: both cross half of VCCD within this of each other
ON_EDGE_TOLERANCE = 1e-9
# LED open: LED_ON rises half a CLK period after READY, so the whole pulse reaches the sink
OPEN_LED_PULSE = 100e-6
OPEN_LED_AFTER = 10e-6
# LED pulse after a re-enable: VOUT starts where a start-up at fast_hot leaves it at 0 mA (4.82 V
# after 20 us of EN low), and LED_ON rises 15 us after READY
VOUT_RUN_0MA = 4.82
PULSE_AFTER_READY = 15e-6
PULSE_TOLERANCE = 0.3e-6

LIMITS = {"body_fwd_max_v": 0.3, "nmos_fwd_max_v": 0.3, "vgs_max_v": 5.5, "vds_max_v": 10.5}

# the make target's run: start-up, 20 us of EN low with VOUT charged, then an LED pulse that
# starts as READY rises. EN switches half a CLK period away from the rising clock edges.
RECORD = {"t_en_on": 12e-6, "t_en_off": 100.25e-6, "t_en_on2": 120.25e-6, "t_led_on": 125e-6, "t_led_off": 185e-6}
RECORD_END = 190e-6
ILED_LIMIT_PCT = 5.0
SETTLE = 2e-6

VOLTAGES = ["v(vout)", "v(vdd)", "v(cfp)", "v(cfn)", "v(en)", "v(led_on)", "v(ready)", "v(xdut.vwell)",
            "v(xdut.mtg)", "v(xdut.pre)", "v(xdut.xgate.ov)", "v(xdut.vea)", "v(xdut.xgate.fo)"]
# MT's drain current, through its metal into VOUT
MT_CURRENT = "i(@r.xdut.xpump.rmout[i])"
CURRENTS = {MT_CURRENT: "@r.xdut.xpump.rmout[i]", "i(vled_drop)": "i(vled_drop)"}

PROBE = """`timescale 1ns / 1ps
module probe;
  logic clk = 0, en = 0, pre_ok = 0, pg = 0, led_on = 0;
  logic bias_en, pump_en, pre, clkp, soft_start, led_en, ready;
  opal_ctrl dut (.*);
  initial begin #{edge}; forever begin clk = 1; #250; clk = 0; #250; end end
  initial #{en} en = 1;
  initial #{pre_ok} pre_ok = 1;
  initial #{pg} pg = 1;
  always @(posedge pre) $display("pre %0.3f", $realtime);
  always @(posedge clkp) $display("clkp %0.3f", $realtime);
  always @(posedge ready) $display("ready %0.3f", $realtime);
  initial #{stop} $finish;
endmodule
"""


class CaseError(RuntimeError):
    pass


# Sequencer timing

# The EN edges and the run lengths follow the sequencer's RTL, run alone in Icarus with the bench
# clock, so a longer BIAS or PRECHARGE moves them along.
def sequencer_times(folder, en_at, pre_ok_at=NEVER, pg_at=NEVER, stop=60e-6):
    """First rising edges of PRE and of the pump clock, in seconds, from the sequencer's RTL alone,
    with PRE_OK and PG rising at the given times."""
    delays = {"edge": CLOCK_EDGE, "en": en_at + CLOCK_EDGE, "pre_ok": pre_ok_at, "pg": pg_at, "stop": stop}
    text = PROBE.format(**{name: f"{min(value, 2 * stop) * 1e9:.3f}" for name, value in delays.items()})
    folder = Path(folder)
    (folder / "sequencer_probe.sv").write_text(text)
    built = subprocess.run(["iverilog", "-g2012", "-o", "sequencer_probe.vvp", "sequencer_probe.sv",
                            str(ROOT / "rtl" / "opal_ctrl.sv")], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise CaseError(f"iverilog failed on the sequencer probe: {built.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", "sequencer_probe.vvp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise CaseError(f"the sequencer probe failed: {done.stderr.strip()}")
    return first_edges(done.stdout)


def first_edges(text):
    """{signal: time in s of its first edge} from the probe's 'NAME NANOSECONDS' lines."""
    edges = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("pre", "clkp", "ready"):
            try:
                edges.setdefault(words[0], float(words[1]) * 1e-9)
            except ValueError:
                raise CaseError(f"the sequencer probe printed {line!r}") from None
    return edges


def edge(edges, name):
    if name not in edges:
        raise CaseError(f"the sequencer never raised {name} in the probe")
    return edges[name]


# Waveform figures

def window(vectors, start, stop):
    """The vectors restricted to start <= time <= stop."""
    time = np.asarray(vectors["time"], dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise measure.MeasureError("a window holds fewer than two samples")
    return {name: np.asarray(value)[mask] for name, value in vectors.items()}


def series(nets, device, kind):
    """The voltage of one device whose largest value a stress figure is."""
    drain, gate, source, body = (nets[net] for net in device[2:])
    if kind == "vgs":
        return np.maximum(np.abs(gate - source), np.abs(gate - drain))
    if kind == "vds":
        return np.abs(drain - source)
    if kind == "nbody":
        return np.maximum(body - source, body - drain)
    return np.maximum(source - body, drain - body)


def stress(vectors, devices, start, stop):
    """Largest gate, drain-source, PMOS and NMOS junction forward voltages between start and stop,
    and for each the device and the time."""
    part = window(vectors, start, stop)
    nets = {name[2:-1]: value for name, value in part.items() if name.startswith("v(")}
    nets["0"] = np.zeros_like(part["time"])
    worst = measure.stress(nets, devices)
    named = {device[0]: device for device in devices}
    located = {kind: (value, name, float(part["time"][np.argmax(series(nets, named[name], kind))]))
               for kind, (value, name) in worst.items()}
    return {"vgs_max_v": worst["vgs"][0], "vds_max_v": worst["vds"][0], "body_fwd_max_v": worst["body"][0],
            "nmos_fwd_max_v": worst["nbody"][0]}, located


def first_phase2(time, cfn, vdd, after):
    """Start and end of the first phase 2 after `after`, taken as CFN above half of VDD."""
    rise = measure.crossing(time, cfn, vdd / 2, True, after)
    return rise, measure.crossing(time, cfn, vdd / 2, False, rise)


def edge_figures(vectors, after):
    """v(cfp) - v(vwell) and MT's current into VOUT, each the largest over the first phase 2."""
    time = vectors["time"]
    vdd = measure.value_at(time, vectors["v(vdd)"], after)
    rise, fall = first_phase2(time, vectors["v(cfn)"], vdd, after)
    gap = vectors["v(cfp)"] - vectors["v(xdut.vwell)"]
    return {"first_edge_us": rise * 1e6,
            "well_gap_first_edge_v": measure.window_extreme(time, gap, rise, fall, True),
            "imt_first_edge_ma": measure.window_extreme(time, vectors[MT_CURRENT], rise, fall, True) * 1e3}


def well_margin(vectors, start, stop):
    """Smallest height of VWELL above the higher of VOUT and VDD."""
    margin = vectors["v(xdut.vwell)"] - np.maximum(vectors["v(vout)"], vectors["v(vdd)"])
    return measure.window_extreme(vectors["time"], margin, start, stop, False)


def rising(time, value, after):
    """First rising edge of a logic waveform through half its swing after `after`."""
    return measure.crossing(time, value, 0.5 * np.max(value), True, after)


def falling(time, value, after):
    return measure.crossing(time, value, 0.5 * np.max(value), False, after)


# Cases

@dataclass
class Case:
    name: str
    timeline: dict
    initial: list = field(default_factory=list)
    minutes: float = 5


def timeline(t_end, vout_start=0.0, **times):
    """The bench's parameters: EN rises at T_EN and stays high, LED_ON and the load stay off."""
    values = {"vdd_start": "{vdd}", "v_charge": vout_start + CHARGER_DROP if vout_start else 0.0,
              "t_en_on": T_EN, "t_en_off": NEVER, "t_en_on2": 2 * NEVER, "t_led_on": NEVER, "t_led_off": 2 * NEVER,
              "t_load": NEVER, "vled": VLED, "led_open": 0, "t_end": t_end}
    return values | times


def charge_voltage(vout, temp):
    """Charger source for VOUT at its release at this temperature: the diode's drop is in proportion
    to absolute temperature."""
    return vout + CHARGER_DROP * (temp + 273.15) / 300.15


def decay_time(start, stop):
    """Time the bench load takes to pull VOUT from start to stop, with a quarter spare for the
    switch and the macro's own draw, and 2 us more."""
    return 1.25 * LOAD_OHMS * C_OUT * np.log(start / stop) + 2e-6


def plan(name, where):
    """The runs of one case at this corner, as (prefix of its figures, Case, figures function)."""
    folder = where["dir"]
    first = sequencer_times(folder, T_EN)
    if name == "short_pre":
        edges = sequencer_times(folder, T_EN, pre_ok_at=edge(first, "pre") + PRE_OK_DELAY)
        case = Case("short_pre", timeline(edge(edges, "clkp") + 2.5 * PUMP_PERIOD, VOUT_SHORT_PRE))
        return [("", case, short_pre_figures)]
    if name == "en_abort":
        t_off = edge(first, "pre") + EN_OFF_IN_PRECHARGE
        return [("", Case("en_abort", timeline(t_off + 3e-6, t_en_off=t_off)), en_abort_figures)]
    if name == "reenable":
        edges = sequencer_times(folder, T_EN, pre_ok_at=0.0, pg_at=0.0)
        t_off = edge(edges, "clkp") + EN_OFF_IN_RUN
        t_end = t_off + decay_time(VOUT_CHARGED + 0.05, where["vdd"] - 0.2)
        case = Case("reenable", timeline(t_end, VOUT_CHARGED, t_en_off=t_off, t_load=t_off))
        return [("", case, reenable_figures)]
    if name == "en_edge":
        # EN's pwl edge and the clock's pulse edge both take 5 ns, so EN set off on a 500 ns
        # mark crosses half of VCCD together with that CLK rising edge
        edges = sequencer_times(folder, T_EN, pre_ok_at=0.0, pg_at=0.0)
        t_off = CLOCK_PERIOD * (np.floor((edge(edges, "clkp") + EN_OFF_IN_RUN) / CLOCK_PERIOD) + 1)
        return [("", Case("en_edge", timeline(t_off + 3 * PUMP_PERIOD, VOUT_CHARGED, t_en_off=t_off)), en_edge_figures)]
    if name == "latch":
        # the flying capacitor holds VDD, as the EN-low rest keeps it, and the latch across it
        # starts the wrong way round (la high, M3 off) or the right way round
        stop = edge(first, "pre") + 2e-6
        vdd = where["vdd"]
        runs = []
        for label, la, lb in (("la_high", vdd, 0.0), ("lb_high", 0.0, vdd)):
            initial = [f".ic v(xdut.xpump.la)={la} v(xdut.xpump.lb)={lb} v(cfp)={vdd} v(cfn)=0"]
            runs.append((f"{label}_", Case(f"latch_{label}", timeline(stop), initial), latch_figures))
        return runs
    if name == "open_led":
        edges = sequencer_times(folder, T_EN, pre_ok_at=0.0, pg_at=0.0)
        t_on = edge(edges, "ready") + CLOCK_PERIOD / 2
        t_off = t_on + OPEN_LED_PULSE
        case = Case("open_led", timeline(t_off + OPEN_LED_AFTER, VOUT_CHARGED, t_led_on=t_on, t_led_off=t_off, led_open=1),
                    minutes=40)
        return [("", case, open_led_figures)]
    if name == "reenable_pulse":
        edges = sequencer_times(folder, T_EN, pre_ok_at=0.0, pg_at=0.0)
        t_on = edge(edges, "ready") + PULSE_AFTER_READY
        t_off = t_on + bench_top.DROOP_SPAN
        case = Case("reenable_pulse", timeline(t_off + 0.5e-6, VOUT_RUN_0MA, t_led_on=t_on, t_led_off=t_off,
                                               v_charge=charge_voltage(VOUT_RUN_0MA, where["temp"])), minutes=30)
        return [("", case, reenable_pulse_figures)]
    raise CaseError(f"there is no case {name}")


def short_pre_figures(vectors, devices):
    time = vectors["time"]
    t_en = rising(time, vectors["v(en)"], 0.0)
    out, worst = stress(vectors, devices, t_en, time[-1])
    out["vout_at_enable_v"] = measure.value_at(time, vectors["v(vout)"], t_en)
    t_pre = rising(time, vectors["v(xdut.pre)"], t_en)
    out["precharge_us"] = (falling(time, vectors["v(xdut.pre)"], t_pre) - t_pre) * 1e6
    out |= edge_figures(vectors, t_en)
    return out, worst


def en_abort_figures(vectors, devices):
    time = vectors["time"]
    t_pre = rising(time, vectors["v(xdut.pre)"], 0.0)
    t_off = falling(time, vectors["v(en)"], t_pre)
    if abs(t_off - t_pre - EN_OFF_IN_PRECHARGE) > EN_OFF_TOLERANCE:
        raise CaseError(f"EN fell {(t_off - t_pre) * 1e6:.2f} us into PRECHARGE, not {EN_OFF_IN_PRECHARGE * 1e6:.1f} us")
    out, worst = stress(vectors, devices, rising(time, vectors["v(en)"], 0.0), time[-1])
    out["en_off_in_precharge_us"] = (t_off - t_pre) * 1e6
    out["vout_at_en_off_v"] = measure.value_at(time, vectors["v(vout)"], t_off)
    return out, worst


def open_led_figures(vectors, devices):
    """VOUT's extremes and the stress figures from LED_ON rising to the end of the run, which
    ends OPEN_LED_AFTER after LED_ON falls."""
    time = vectors["time"]
    t_ready = rising(time, vectors["v(ready)"], 0.0)
    t_on = rising(time, vectors["v(led_on)"], 0.0)
    t_off = falling(time, vectors["v(led_on)"], t_on)
    if t_on < t_ready:
        raise CaseError(f"LED_ON rose {(t_ready - t_on) * 1e6:.2f} us before READY")
    if time[-1] < t_off + OPEN_LED_AFTER - 0.1e-6:
        raise CaseError(f"the run ends {(time[-1] - t_off) * 1e6:.2f} us after LED_ON falls")
    vout, ov = vectors["v(vout)"], vectors["v(xdut.xgate.ov)"]
    out, worst = stress(vectors, devices, t_on, time[-1])
    out["vout_max_v"] = measure.window_extreme(time, vout, t_on, time[-1], True)
    out["vout_min_v"] = measure.window_extreme(time, vout, t_on, time[-1], False)
    out["vout_at_led_on_v"] = measure.value_at(time, vout, t_on)
    out["vout_at_led_off_v"] = measure.value_at(time, vout, t_off)
    out["iled_max_ma"] = measure.window_extreme(time, vectors["i(vled_drop)"], t_on, time[-1], True) * 1e3
    out["pulse_us"] = (t_off - t_on) * 1e6
    # time with the feed-forward removed by the over-voltage comparator
    high = ov > 0.5 * vectors["v(vdd)"]
    mask = (time >= t_on) & (time <= time[-1])
    out["over_voltage_us"] = float(np.sum(np.diff(time[mask]) * high[mask][:-1])) * 1e6
    return out, worst


def reenable_pulse_figures(vectors, devices):
    """The droop of an LED pulse PULSE_AFTER_READY after READY, by the top bench's definition, with
    the state of the loop as the pulse starts, and the stress figures from EN rising to the end."""
    time = vectors["time"]
    t_en = rising(time, vectors["v(en)"], 0.0)
    t_ready = rising(time, vectors["v(ready)"], t_en)
    t_on = rising(time, vectors["v(led_on)"], 0.0)
    if abs(t_on - t_ready - PULSE_AFTER_READY) > PULSE_TOLERANCE:
        raise CaseError(f"LED_ON rose {(t_on - t_ready) * 1e6:.2f} us after READY, not {PULSE_AFTER_READY * 1e6:g} us")
    vout, iled = vectors["v(vout)"], vectors["i(vled_drop)"]
    level = measure.average(time, vout, t_on - 1e-6 - bench_top.WINDOW, t_on - 1e-6)
    out, worst = stress(vectors, devices, t_en, time[-1])
    out["vout_at_enable_v"] = measure.value_at(time, vout, t_en)
    out["vout_0ma_v"] = level
    out["droop_mv"] = bench_top.droop_mv(time, vout, level, t_on)
    out["vea_at_led_on_v"] = measure.value_at(time, vectors["v(xdut.vea)"], t_on)
    out["over_voltage_at_led_on"] = float(measure.value_at(time, vectors["v(xdut.xgate.ov)"], t_on)
                                          > 0.5 * measure.value_at(time, vectors["v(vdd)"], t_on))
    end = t_on + bench_top.DROOP_SPAN
    out["iled_end_err_pct"] = abs(measure.average(time, iled, end - 5e-6, end) - ILED_TARGET) / ILED_TARGET * 100
    return out, worst


def clock_offset(when):
    """Signed time from the nearest CLK rising edge to `when`."""
    phase = (when - CLOCK_EDGE) % CLOCK_PERIOD
    return phase - CLOCK_PERIOD if phase > CLOCK_PERIOD / 2 else phase


def en_edge_figures(vectors, devices):
    time = vectors["time"]
    t_en = rising(time, vectors["v(en)"], 0.0)
    t_off = falling(time, vectors["v(en)"], t_en)
    offset = clock_offset(t_off)
    if abs(offset) > ON_EDGE_TOLERANCE:
        raise CaseError(f"EN fell {offset * 1e9:+.2f} ns from a CLK edge, not on it")
    out, worst = stress(vectors, devices, t_off - PUMP_PERIOD, time[-1])
    out["en_off_clock_offset_ns"] = offset * 1e9
    return out, worst


def reenable_figures(vectors, devices):
    time = vectors["time"]
    t_en = rising(time, vectors["v(en)"], 0.0)
    t_off = falling(time, vectors["v(en)"], t_en)
    vdd_end = vectors["v(vdd)"][-1]
    if vectors["v(vout)"][-1] > vdd_end:
        raise CaseError(f"VOUT is still {vectors['v(vout)'][-1]:.3f} V at the end of the decay, above VDD ({vdd_end:.3f} V)")

    again, worst_again = stress(vectors, devices, t_en, t_off)
    decay, worst_decay = stress(vectors, devices, t_off, time[-1])
    out = {"reenable_vout_at_enable_v": measure.value_at(time, vectors["v(vout)"], t_en)}
    out |= {f"reenable_{name}": value for name, value in again.items()}
    out |= {f"reenable_{name}": value for name, value in edge_figures(vectors, t_en).items()}
    out |= {f"decay_{name}": value for name, value in decay.items()}
    out["decay_vwell_margin_min_v"] = well_margin(vectors, t_off, time[-1])
    out["decay_vout_end_v"] = vectors["v(vout)"][-1]
    worst = {f"reenable {kind}": value for kind, value in worst_again.items()}
    return out, worst | {f"decay {kind}": value for kind, value in worst_decay.items()}


def latch_figures(vectors, devices):
    time = vectors["time"]
    t_pre = rising(time, vectors["v(xdut.pre)"], 0.0)
    out, worst = stress(vectors, devices, time[0], time[-1])
    out["imt_precharge_max_ma"] = measure.window_extreme(time, vectors[MT_CURRENT], t_pre, time[-1], True) * 1e3
    return out, worst


def worst_of(figures, prefixes):
    """The worst stress figures over the runs whose figures carry these prefixes."""
    return {name: max(figures[f"{prefix}{name}"] for prefix in prefixes) for name in LIMITS}


# Runs

def covered(devices):
    """The device list, once every block of the top cell (the logic aside) has a device in it."""
    _, lines = read_subcircuits([ROOT / "spice" / "opal_pump.spice"])["opal_pump"]
    blocks = [words[0].lower() for words in lines
              if words[0].lower().startswith("x") and not words[-1].lower().startswith(("sky130_", "opal_ctrl"))]
    empty = [name for name in blocks if not any(device[0].startswith(f"xdut.{name}.") for device in devices)]
    if empty:
        raise CaseError(f"the stress figures would leave out every device of {', '.join(empty)}")
    return devices


def simulate(where, codes, devices, case, minutes=5):
    nets = sorted({net for device in devices for net in device[2:]} - {"0"})
    saves = " ".join(dict.fromkeys([*VOLTAGES, *CURRENTS.values(), *(f"v({net})" for net in nets)]))
    text = macro.deck(where, codes, f"opal-pump whole-macro case {case.name}", case.timeline, saves,
                      where["dir"] / f"{case.name}.raw", body="case_sequence.spice", extra=case.initial)
    # most cases take one or two CPU minutes, so a run that stalls in tiny time steps is cut short
    vectors, _ = macro.run(where, case.name, text, minutes)
    np.savez_compressed(where["dir"] / f"{case.name}.npz", **{name: vectors[name] for name in ["time", *VOLTAGES, *CURRENTS]})
    return vectors


def report(out, worst, prefix=""):
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    for kind, (value, device, when) in worst.items():
        print(f"* {prefix}worst {kind}: {value:.3f} V at {device}, {when * 1e6:.3f} us")


def run_case(name):
    where = corner()
    codes = DcBench(where).trim()
    devices = covered(analog_devices(where))
    runs = plan(name, where)
    out, located = {}, {}
    for prefix, case, figures in runs:
        found, worst = figures(simulate(where, codes, devices, case, case.minutes), devices)
        out |= {f"{prefix}{key}": value for key, value in found.items()}
        located |= {f"{prefix}{kind}": value for kind, value in worst.items()}
    if len(runs) > 1:
        out |= worst_of(out, [prefix for prefix, _, _ in runs])
    report(out, located)
    (where["dir"] / f"{name}.json").write_text(json.dumps(out, indent=1))


# The make target's run

def record_figures(vectors, devices):
    time = vectors["time"]
    t_off = falling(time, vectors["v(en)"], RECORD["t_en_on"] + 1e-6)
    t_on = rising(time, vectors["v(en)"], t_off)
    t_ready = rising(time, vectors["v(ready)"], t_on)
    t_led_off = falling(time, vectors["v(led_on)"], t_ready)
    iled = vectors["i(vled_drop)"]
    pulse = (t_ready + SETTLE, t_led_off)
    mean = measure.average(time, iled, *pulse)

    out, worst = stress(vectors, devices, t_off, t_led_off)
    out |= edge_figures(vectors, t_on)
    out |= {"vout_at_reenable_v": measure.value_at(time, vectors["v(vout)"], t_on),
            "ready_after_enable_us": (t_ready - t_on) * 1e6,
            "iled_first_pulse_ma": mean * 1e3,
            "iled_first_pulse_err_pct": abs(mean - ILED_TARGET) / ILED_TARGET * 100,
            "iled_first_pulse_min_ma": measure.window_extreme(time, iled, *pulse, False) * 1e3,
            "iled_first_pulse_max_ma": measure.window_extreme(time, iled, *pulse, True) * 1e3,
            "vout_pulse_min_v": measure.window_extreme(time, vectors["v(vout)"], t_ready, t_led_off, False)}
    return out, worst


def run_record():
    where = corner()
    codes = DcBench(where).trim()
    devices = covered(analog_devices(where))
    case = Case("reenable_record", timeline(RECORD_END, vdd_start=0) | RECORD)
    out, worst = record_figures(simulate(where, codes, devices, case, minutes=60), devices)
    report(out | {"ref_code": codes["ref_code"], "led_code": codes["led_code"]}, worst)
    located = {kind: {"value": value, "device": device, "us": when * 1e6} for kind, (value, device, when) in worst.items()}
    extracted = re.findall(r"(?m)^\* (\S+), extracted", Path(where["netlist"]).read_text())
    (where["dir"] / "reenable_record.json").write_text(json.dumps({"corner": where["name"], "codes": codes, "figures": out,
                                                                   "worst": located, "extracted": extracted}, indent=1))


RECORD_ROWS = [
    ("iled_first_pulse_err_pct", "LED current error of the first pulse, from 20 mA", "%", ILED_LIMIT_PCT),
    ("body_fwd_max_v", "largest PMOS junction forward bias", "V", LIMITS["body_fwd_max_v"]),
    ("vgs_max_v", "largest gate-source or gate-drain voltage", "V", LIMITS["vgs_max_v"]),
    ("vds_max_v", "largest drain-source voltage", "V", LIMITS["vds_max_v"]),
    ("iled_first_pulse_ma", "LED current of the first pulse, mean", "mA", None),
    ("iled_first_pulse_min_ma", "LED current of the first pulse, lowest", "mA", None),
    ("iled_first_pulse_max_ma", "LED current of the first pulse, highest", "mA", None),
    ("vout_at_reenable_v", "VOUT when EN rises again", "V", None),
    ("vout_pulse_min_v", "lowest VOUT during the pulse", "V", None),
    ("ready_after_enable_us", "READY after EN rises again", "us", None),
    ("first_edge_us", "first phase-2 edge after re-enable", "us", None),
    ("well_gap_first_edge_v", "v(cfp) - v(vwell) over that phase 2, largest", "V", None),
    ("imt_first_edge_ma", "MT current over that phase 2, largest", "mA", None),
]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 115)


def record_text(result, failure=""):
    """doc/reenable.md from the run's figures, or from the reason it gave none."""
    us = {name: value * 1e6 for name, value in RECORD.items()}
    extracted = result.get("extracted", [])
    source = "the schematics, with junction areas and estimated wire loads"
    if extracted:
        source += f", and from the extracted layout of {', '.join(extracted)}"
    lines = ["# Re-enable with VOUT charged", "", paragraph(
        "With EN low the sequencer is cleared at once and the pump stage rests in phase 1 with MT off, so VOUT keeps "
        "its charge and falls only through the 200 uA divider, about 0.4 V a millisecond. When EN rises again with "
        "VOUT above the PRE_OK level, the sequencer goes from BIAS straight to RAMP and the pump restarts with no "
        "precharge. READY waits for at least 64 CLK cycles after enable, so the bandgap has settled before the first "
        "LED pulse passes."), "", paragraph(
        f"This record is one whole-macro run (`make reenable`, outside CI). VDD ramps up in 10 us and EN rises at "
        f"{us['t_en_on']:g} us. EN falls at {us['t_en_off']:g} us with the pump in RUN, and rises again at "
        f"{us['t_en_on2']:g} us. LED_ON is raised at {us['t_led_on']:g} us and held until {us['t_led_off']:g} us, so "
        f"the first pulse starts as READY rises. The LED bench model has a {VLED:.1f} V forward drop, and the trim "
        f"codes come from the production trim at 27 C. The LED current is averaged from {SETTLE * 1e6:g} us after "
        "READY to the end of the pulse, and the stress figures cover every analog device from EN falling to the end "
        f"of the pulse. All figures come from {source}."), ""]
    if failure:
        lines += [f"## Result at {result.get('corner', 'tt')}", "",
                  "The run gave no figures, so every figure of this record is missed. It stopped with:", "",
                  f"    {failure}", ""]
        return "\n".join(lines)

    figures, codes, failed = result["figures"], result["codes"], []
    lines += [f"## Result at {result['corner']}", "",
              f"The production trim chose TRIM_REF {codes['ref_code']} and TRIM_LED {codes['led_code']}.", "",
              "| figure | value | unit | limit | status |", "|---|---|---|---|---|"]
    for key, words, unit, limit in RECORD_ROWS:
        value = figures[key]
        status = "" if limit is None else "met" if value <= limit else "missed"
        if status == "missed":
            failed.append(words)
        lines.append(f"| {words} | {value:.4g} | {unit} | {'' if limit is None else f'at most {limit:g}'} | {status} |")
    lines += ["", "Each stress figure comes from one device at one moment:", "",
              "| figure | value (V) | device | time (us) |", "|---|---|---|---|"]
    lines += [f"| {kind} | {worst['value']:.3f} | {worst['device']} | {worst['us']:.3f} |"
              for kind, worst in result["worst"].items()]
    lines += ["", f"Missed: {', '.join(failed)}." if failed else "Every figure with a limit is met.", ""]
    return "\n".join(lines)


def write_record(folder, doc):
    """Write the record from a run folder; returns whether every figure with a limit was met."""
    folder = Path(folder)
    found = folder / "reenable_record.json"
    if not found.exists():
        log = folder / "command.log"
        lines = log.read_text().strip().splitlines() if log.exists() else []
        reason = next((line for line in reversed(lines) if line.strip()), "the run left no log")
        Path(doc).write_text(record_text({"corner": folder.name}, reason))
        return False
    result = json.loads(found.read_text())
    text = record_text(result)
    Path(doc).write_text(text)
    return all(result["figures"][key] <= limit for key, _, _, limit in RECORD_ROWS if limit is not None)


def main(argv):
    if argv == ["record"]:
        run_record()
    elif len(argv) == 3 and argv[0] == "write":
        if not write_record(argv[1], argv[2]):
            raise SystemExit(f"{argv[2]}: the re-enable run missed a limit or gave no figures")
    elif len(argv) == 1:
        run_case(argv[0])
    else:
        raise SystemExit("usage: python3 -m opal_pump.bench_cases CASE | record | write RUN_FOLDER DOC")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        print(f"case bench failed: {error}", file=sys.stderr)
        raise
