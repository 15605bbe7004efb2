"""Waveform measurements of the opal-pump benches.

Every function takes a time axis in seconds and samples on it, checks what it is
given and raises MeasureError where the answer is not in the data.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def _arrays(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the time axis must rise strictly and be finite")
    out = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasureError("a waveform and its time axis differ in length")
        if not np.all(np.isfinite(value)):
            raise MeasureError("a waveform holds a value that is not finite")
        out.append(value)
    return (time, *out)


def _window(time, start, stop):
    if stop <= start:
        raise MeasureError("a window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("a window reaches outside the run")
    return (time >= start) & (time <= stop)


def value_at(time, value, at):
    time, value = _arrays(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError("the instant lies outside the run")
    return float(np.interp(at, time, value))


def crossing(time, value, level, rising, after=None):
    """First time after `after` at which the waveform crosses `level` in the given direction."""
    time, value = _arrays(time, value)
    start = time[0] if after is None else after
    above = value >= level
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        if rising and not above[index - 1] and above[index] or not rising and above[index - 1] and not above[index]:
            t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def average(time, value, start, stop):
    time, value = _arrays(time, value)
    mask = _window(time, start, stop)
    t, v = time[mask], value[mask]
    if len(t) < 2:
        raise MeasureError("a window holds fewer than two samples")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def window_extreme(time, value, start, stop, highest):
    time, value = _arrays(time, value)
    mask = _window(time, start, stop)
    return float(value[mask].max() if highest else value[mask].min())


def rise_time(time, value, command, settle_start, settle_stop):
    """10 to 90 % rise of a step that starts at `command`, between its level before the command
    and its mean over the settled window."""
    time, value = _arrays(time, value)
    before = value_at(time, value, command)
    final = average(time, value, settle_start, settle_stop)
    if final <= before:
        raise MeasureError("the waveform does not rise")
    step = final - before
    t10 = crossing(time, value, before + 0.1 * step, True, command)
    t90 = crossing(time, value, before + 0.9 * step, True, t10)
    return t90 - t10


def settle_error_pct(time, value, at, settle_start, settle_stop):
    final = average(time, value, settle_start, settle_stop)
    if final == 0:
        raise MeasureError("the settled value is zero")
    return abs(value_at(time, value, at) - final) / abs(final) * 100.0


def time_inside(time, value, start, low, high, stop=None):
    """Time from `start` until the waveform enters [low, high] for good (up to `stop`)."""
    time, value = _arrays(time, value)
    stop = time[-1] if stop is None else stop
    mask = _window(time, start, stop)
    t, v = time[mask], value[mask]
    outside = (v < low) | (v > high)
    if outside[-1]:
        raise MeasureError("the waveform is outside the band at the end of the window")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    level = low if v0 < low else high
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)


def resample(time, value, step):
    time, value = _arrays(time, value)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def moving_average(time, value, width):
    """Average over a sliding window of `width` seconds on a uniform grid, which removes
    the pump ripple when `width` is one pump period."""
    step = width / 50.0
    grid, uniform = resample(time, value, step)
    kernel = np.ones(50) / 50.0
    smooth = np.convolve(uniform, kernel, mode="valid")
    return grid[: len(smooth)] + width / 2.0, smooth


def damping_from_overshoot(overshoot):
    """Damping ratio of a second-order step response with this fractional overshoot."""
    if overshoot <= 0:
        return 1.0
    if overshoot >= 1:
        raise MeasureError("an overshoot of 100 % or more has no damping ratio")
    log = math.log(overshoot)
    return -log / math.sqrt(math.pi ** 2 + log ** 2)


def phase_margin_from_damping(zeta):
    """Phase margin in degrees of the loop whose closed loop has damping ratio zeta."""
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan2(2 * zeta, root))


def ring_ratio(time, value, start, stop, settle_start, settle_stop, floor, direction):
    """Decay ratio of the ringing after a load step. Excursions about the settled value are
    counted from the first one on the side of the disturbance (direction -1 for a droop, +1 for
    a rise), so the old level before the step is no excursion. The first excursion is the forced
    response, so the ratio of the second and third is the loop's own; with only two, their ratio
    stands, and with one or none (a settling straight from the old level) the response does
    not ring (ratio 0). Excursions smaller than `floor`
    are taken as ripple."""
    if direction not in (-1, 1):
        raise MeasureError("the direction of a disturbance is -1 or +1")
    final = average(time, value, settle_start, settle_stop)
    time, value = _arrays(time, value)
    mask = _window(time, start, stop)
    deviation = value[mask] - final
    if not np.any(np.abs(deviation) >= floor):
        raise MeasureError("the step leaves no excursion above the floor")
    peaks = []
    sign = 0
    for sample in deviation:
        if abs(sample) < floor:
            continue
        current = 1 if sample > 0 else -1
        if not peaks and current != direction:
            continue
        if current != sign:
            peaks.append(abs(sample))
            sign = current
        else:
            peaks[-1] = max(peaks[-1], abs(sample))
    if len(peaks) <= 1:
        return 0.0
    if len(peaks) == 2:
        return peaks[1] / peaks[0]
    return peaks[2] / peaks[1]


def stress(nets, devices, limit_of=None):
    """Largest gate, drain-source and junction voltages over a run.

    `nets` maps a net to its sampled waveform (all on one time axis); `devices` lists
    (name, kind, drain, gate, source, body) with kind 'n' or 'p'. Returns a dict of the
    four worst figures with the device that sets each: body is the forward bias of a PMOS
    source or drain against its well, nbody that of an NMOS source or drain against its body."""
    worst = {"vgs": (-math.inf, ""), "vds": (-math.inf, ""), "body": (-math.inf, ""), "nbody": (-math.inf, "")}
    if not devices:
        raise MeasureError("no devices to judge")
    for name, kind, drain, gate, source, body in devices:
        missing = [net for net in (drain, gate, source, body) if net not in nets]
        if missing:
            raise MeasureError(f"device {name} has no waveform for {missing[0]}")
        d, g, s, b = (np.asarray(nets[net], dtype=float) for net in (drain, gate, source, body))
        vgs = max(np.abs(g - s).max(), np.abs(g - d).max())
        vds = np.abs(d - s).max()
        if vgs > worst["vgs"][0]:
            worst["vgs"] = (float(vgs), name)
        if vds > worst["vds"][0]:
            worst["vds"] = (float(vds), name)
        if kind == "p":
            forward, key = max((s - b).max(), (d - b).max()), "body"
        elif kind == "n":
            forward, key = max((b - s).max(), (b - d).max()), "nbody"
        else:
            raise MeasureError(f"device {name} is of unknown kind {kind}")
        if forward > worst[key][0]:
            worst[key] = (float(forward), name)
    if worst["nbody"][1] == "" or worst["body"][1] == "":
        raise MeasureError("the device list needs both an NMOS and a PMOS device")
    return worst
