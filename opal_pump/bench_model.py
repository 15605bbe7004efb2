"""Model bench: block runs give the model's parameters, then a short trimmed run of the macro held in RUN at 20 mA."""

import re
import sys

import numpy as np

from . import macro, measure, model
from .dc_bench import ROOT, DcBench, bits, corner, levels
from .ngspice import SimulationError, run_batch
from .raw import read_raw
from .trim import ILED_TARGET

# the macro held in RUN at 20 mA from a settled start: 10 us for the pump's own states (at tt VOUT is
# within 0.2 mV of its window mean from 10 us on), then a 10 us window
T_END = 20e-6
# the run's last point can fall a rounding error short of T_END
WINDOW = (T_END - 10.1e-6, T_END - 0.1e-6)
VLED = 4.0
ILED_TOLERANCE = 0.05
# A start that was off settles with RZ x CZ of the error amplifier (79 us), so a drift of 0.3 mV
# between the window's halves, whose middles are 5 us apart, still leaves about 5 mV to come.
VOUT_SETTLED = 0.3e-3

VI_RAMP = (6e-6, 104e-6)
FIT_SPAN = 0.05
VEA_FLOOR = 0.25
DUTY_GUESS = 0.45
DUTY_SETTLED = 0.02


def run_deck(where, name, params=None):
    """Run benches/NAME.sp on the corner's models and cells; return what it echoes."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    head = [lines[0], f".include {where['header']}", f".include {where['netlist']}", *levels(where)]
    if params:
        head.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()))
    deck = where["dir"] / f"{name}.sp"
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    log = run_batch(deck, where["dir"] / f"{name}.log")
    return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}


def echoed(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the deck printed no {', '.join(missing)}")
    values = [found[name] for name in names]
    if not all(np.isfinite(values)):
        raise SimulationError(f"the deck printed a value that is not finite: {dict(zip(names, values))}")
    return values


def macro_deck(where, codes, seed):
    """The macro held in RUN, started with VOUT and the error amplifier's zero capacitor at the
    model's operating point (seed) and the pump in phase 1. A VEA seed that is off shows at VFB
    divided by the mid-band gain gm x RZ (about 22) where DC divides it by about 340, so the start
    does not favour the model."""
    timeline = {"t_end": T_END, "vled": VLED}
    saves = "v(vout) v(vref) v(xdut.vea) i(vled_drop)"
    vdd = where["vdd"]
    start = {"vout": seed.vout, "xdut.vea": seed.vea, "xdut.xerror.nz": seed.vea, "cfp": vdd, "cfn": 0.0,
             "xdut.xpump.la": 0.0, "xdut.xpump.lb": vdd, "xdut.xpump.fl": 0.0, "xdut.xpump.lai": vdd,
             "xdut.vwell": 2 * vdd - 0.1, "xdut.mtg": 2 * vdd - 0.1}
    ic = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items())
    # The floor's bias stack of the gate drive starts from nothing in the operating point, where at
    # fast_hot it left Newton, gmin and source stepping to ngspice's transient fallback.
    floor = ".nodeset v(xdut.vfl)=1.7 v(xdut.xgate.vfr)=0.6"
    return macro.deck(where, codes, "opal-pump macro held in RUN at 20 mA for the model", timeline, saves,
                      where["dir"] / "model_top.raw", body="model_run.spice", extra=[ic, floor], logic=False)


def macro_figures(vectors):
    """Mean VOUT, LED current, VEA and VREF over the 20 mA window, its two halves, and the ripple."""
    time = vectors["time"]
    middle = sum(WINDOW) / 2
    out = {}
    for name, vector in (("vout", "v(vout)"), ("vea", "v(xdut.vea)"), ("vref", "v(vref)"), ("iled", "i(vled_drop)")):
        out[name] = measure.average(time, vectors[vector], *WINDOW)
    out["vout_first"] = measure.average(time, vectors["v(vout)"], WINDOW[0], middle)
    out["vout_second"] = measure.average(time, vectors["v(vout)"], middle, WINDOW[1])
    mask = (time >= WINDOW[0]) & (time <= WINDOW[1])
    out["ripple"] = float(np.ptp(vectors["v(vout)"][mask]))
    return out


def check_macro(out):
    """The window is a comparison only at 20 mA and settled."""
    if abs(out["iled"] - ILED_TARGET) > ILED_TOLERANCE * ILED_TARGET:
        raise measure.MeasureError(f"the LED current is {out['iled'] * 1e3:.3f} mA, not 20 mA")
    drift = out["vout_second"] - out["vout_first"]
    if abs(drift) > VOUT_SETTLED:
        raise measure.MeasureError(f"VOUT moves {drift * 1e3:.1f} mV between the halves of the window")


def transistor_run(where, codes, seed):
    return macro_figures(macro.run(where, "model_top", macro_deck(where, codes, seed), minutes=30)[0])


def loop_block(bench, codes, where):
    """VREF, divider and error amplifier at the corner, from the DC trim bench on its bench VOUT."""
    bench.conditions(where["temp"], where["vdd"])
    reading = bench.read(codes["ref_code"], codes["led_code"])
    session = bench.session
    vout, vfb = session.value("v(vout)"), session.value("v(xerror.vfb)")
    out = {"vref": reading["vref"], "divider": vout / vfb,
           "i_divider": -session.value("vout_bench#branch") - reading["iled"]}

    session.command("dc vout_bench 4.0 5.0 5m")
    out["vea_max"] = max(session.vector("v(vea)"))

    # Fine sweep through the settling point, VEA falling as VOUT rises. The first point of a
    # sweep can keep the previous solution, and the flat ends near the rails are no use.
    session.command("dc vout_bench 4.70 4.80 0.1m")
    vea = np.array(session.vector("v(vea)"))[1:]
    error = np.array(session.vector("v(xerror.vfb)"))[1:] - np.array(session.vector("v(vref)"))[1:]
    inside = (vea > VEA_FLOOR) & (vea < out["vea_max"] - VEA_FLOOR)
    out["vfb_curve"] = (vea[inside][::-1], error[inside][::-1])
    if np.any(np.diff(out["vfb_curve"][0]) <= 0):
        raise SimulationError("VEA does not fall steadily as VOUT rises")
    return out


def at_vea(curve, vea):
    """Error amplifier input VFB - VREF at a given VEA."""
    points, values = curve
    if not points[0] <= vea <= points[-1]:
        raise SimulationError(f"VEA {vea:.3f} V lies outside the swept {points[0]:.3f} to {points[-1]:.3f} V")
    return float(np.interp(vea, points, values))


def phase1_block(where):
    r_phase1, m3_gate = echoed(run_deck(where, "model_phase1"), "r_phase1", "m3_gate_v")
    if m3_gate > 0.5:
        raise SimulationError(f"M3 is not on in phase 1 (gate at {m3_gate:.2f} V)")
    return r_phase1


def drive_block(where, vea_max):
    """MT and V-I converter held in phase 2: MT current and ICTRL against VEA, MT's resistance fully on."""
    found = run_deck(where, "model_vi", {"vea_top": vea_max})
    (r_phase2,) = echoed(found, "r_phase2")
    raw = where["dir"] / "model_vi.raw"
    vectors = read_raw(raw)
    raw.unlink()
    ramp = (vectors["time"] >= VI_RAMP[0]) & (vectors["time"] <= VI_RAMP[1])
    vea = vectors["v(vea)"][ramp]
    i_mt = vectors["i(vout_hold)"][ramp]
    i_ctrl = -vectors["i(vfly)"][ramp] - i_mt
    return (*rising_part(vea, i_mt, i_ctrl), r_phase2)


def rising_part(vea, i_mt, i_ctrl):
    """The ramp from its last flat or falling step on. Below the feed-forward's share MT's
    current sits flat, and a flat or falling step higher up leaves too little ramp for the load."""
    still = np.flatnonzero(np.diff(i_mt) <= 0)
    start = still[-1] + 1 if still.size else 0
    if len(vea) - start < 2:
        raise SimulationError("the MT current does not rise with VEA")
    return vea[start:], i_mt[start:], i_ctrl[start:]


def duty_block(where, vea, i_mt, i_out):
    """Mean pump current into a held VOUT at a fixed VEA, over MT's phase-2 current there."""
    vea_run = float(np.interp(i_out / DUTY_GUESS, i_mt, vea))
    found = run_deck(where, "model_duty", {"vea_run": vea_run})
    mean, early = echoed(found, "i_out", "i_out_early")
    if abs(mean - early) > DUTY_SETTLED * abs(mean):
        raise SimulationError(f"the clocked pump had not settled: {early:.4g} A, then {mean:.4g} A")
    return mean / float(np.interp(vea_run, vea, i_mt))


def noise_block(where, codes):
    params = {f"ref{index}": bit for index, bit in enumerate(bits(codes["ref_code"]))}
    noise, lowest = echoed(run_deck(where, "model_noise", params), "vref_noise", "spectrum_min")
    if lowest < 0 or noise <= 0:
        raise SimulationError(f"the .noise run gave a negative or zero density ({lowest:.3g}, total {noise:.3g})")
    return noise


def drive_line(vea, i_mt, i_ctrl, i_mt_load):
    """V-I converter and MT linearised where the load puts them: VEA there, gm_VI, N and
    the VEA at which the tangent reaches zero current."""
    if not i_mt[0] < i_mt_load < i_mt[-1]:
        raise SimulationError(f"an MT current of {i_mt_load * 1e3:.1f} mA lies outside the ramp")
    vea_load = float(np.interp(i_mt_load, i_mt, vea))
    near = np.abs(vea - vea_load) <= FIT_SPAN
    if np.count_nonzero(near) < 5:
        raise SimulationError("too few ramp points near the load's VEA")
    slope_mt = float(np.polyfit(vea[near], i_mt[near], 1)[0])
    slope_ctrl = float(np.polyfit(vea[near], i_ctrl[near], 1)[0])
    if slope_mt <= 0 or slope_ctrl <= 0:
        raise SimulationError("the V-I converter does not raise the current with VEA")
    return vea_load, slope_ctrl, slope_mt / slope_ctrl, vea_load - i_mt_load / slope_mt


def amplifier_line(curve, vea_zero, vea_load):
    """Error amplifier offset at vea_zero and its DC gain over the span to vea_load."""
    offset = at_vea(curve, vea_zero)
    return offset, (vea_load - vea_zero) / (offset - at_vea(curve, vea_load))


def parameters(where, bench, codes):
    loop = loop_block(bench, codes, where)
    vea, i_mt, i_ctrl, r_phase2 = drive_block(where, loop["vea_max"])
    i_out = ILED_TARGET + loop["i_divider"]
    duty = duty_block(where, vea, i_mt, i_out)
    vea_load, gm_vi, ratio, vea_zero = drive_line(vea, i_mt, i_ctrl, i_out / duty)
    offset, gain = amplifier_line(loop["vfb_curve"], vea_zero, vea_load)

    return model.Parameters(
        vdd=where["vdd"], vref=loop["vref"], vref_step=model.widest_step(bench.ref_ladder()), divider=loop["divider"],
        i_divider=loop["i_divider"], offset=offset, gain=gain, vea_max=loop["vea_max"],
        gm_vi=gm_vi, vea_zero=vea_zero, ratio=ratio, duty=duty,
        r_phase1=phase1_block(where), r_phase2=r_phase2, vref_noise=noise_block(where, codes))


def main():
    where = corner()
    bench = DcBench(where)
    codes = bench.trim()
    print(f"ref_code = {codes['ref_code']}")
    print(f"led_code = {codes['led_code']}")

    values = parameters(where, bench, codes)
    for name, value in vars(values).items():
        print(f"param_{name} = {value:.6g}")
    predicted = model.mean_vout(values, ILED_TARGET)
    print(f"vout_model_v = {predicted.vout:.6g}")
    print(f"vea_model_v = {predicted.vea:.6g}")
    print(f"headroom_model_v = {predicted.headroom:.6g}")
    print(f"saturated_model = {int(predicted.saturated)}")
    print(f"r_out_model_ohm = {model.pump_impedance(values):.6g}")
    print(f"ripple_model_mv = {model.ripple_pp(values, ILED_TARGET) * 1e3:.6g}")
    print(f"trim_residue_model_mv = {model.trim_residue(values) * 1e3:.6g}")
    print(f"noise_model_uv = {model.noise_at_vout(values) * 1e6:.6g}")
    print("* noise_model_uv is VREF's .noise through the divider, an estimate: ngspice has no periodic "
          "noise analysis and its devices are silent in transient")

    measured = transistor_run(where, codes, predicted)
    print(f"* macro held in RUN, over the window: VOUT {measured['vout']:.4f} V ({measured['vout_first']:.4f} then "
          f"{measured['vout_second']:.4f} V), LED {measured['iled'] * 1e3:.2f} mA, VEA {measured['vea']:.3f} V; "
          f"model at that LED current {model.mean_vout(values, measured['iled']).vout:.4f} V")
    check_macro(measured)
    print(f"vout_macro_v = {measured['vout']:.6g}")
    print(f"vea_macro_v = {measured['vea']:.6g}")
    print(f"vref_macro_v = {measured['vref']:.6g}")
    print(f"iled_macro_ma = {measured['iled'] * 1e3:.6g}")
    print(f"ripple_macro_mv = {measured['ripple'] * 1e3:.6g}")
    print(f"vout_gap_mv = {abs(predicted.vout - measured['vout']) * 1e3:.6g}")

if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        raise
