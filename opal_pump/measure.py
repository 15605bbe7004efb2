"""Waveform measurements of the opal-pump benches.

Every function takes a time axis in seconds and samples on it, checks what it is
given and raises MeasureError where the answer is not in the data.
"""

import math
from dataclasses import dataclass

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


# load-step ring fit
TAIL_SPAN = 2.5
FIT_POINTS = 400
RING_START = 0.7
# Drop in the residual's sum of squares that the cosine must bring, counted in the ring fit's own
# mean square per sample. Noise alone gives about 2, and a residue that is not white gives more.
RING_SIGNIFICANCE = 25.0
CRITICAL_ZETA = 0.95


@dataclass(frozen=True)
class RingResult:
    """Margin read from a load step. With no ringing, margin_deg is a lower bound."""
    margin_deg: float
    bound: bool
    zeta: float
    ring_hz: float
    tail_s: float
    residual_v: float
    drop_v: float
    ring_v: float

    def text(self):
        if self.bound:
            return f"{self.margin_deg:.1f} deg or more (no ringing)"
        return f"{self.margin_deg:.1f} deg (zeta {self.zeta:.3f}, ring {self.ring_hz / 1e3:.1f} kHz)"


def _projection(columns, samples):
    coefficients = np.linalg.lstsq(columns, samples, rcond=None)[0]
    residual = samples - columns @ coefficients
    return float(residual @ residual), coefficients


def _simplex(cost, start, low, high, size=0.3, iterations=400):
    """Nelder-Mead minimum of cost over the box [low, high]."""
    def bounded(point):
        return cost(np.clip(point, low, high))

    points = [np.array(start, dtype=float)]
    for axis in range(len(start)):
        corner = points[0].copy()
        corner[axis] += size if corner[axis] + size <= high[axis] else -size
        points.append(corner)
    values = [bounded(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        if values[-1] - values[0] <= 1e-10 * max(values[0], 1e-30) and \
                max(np.abs(point - points[0]).max() for point in points) < 1e-6:
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        reflected_value = bounded(reflected)
        if reflected_value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = bounded(expanded)
            if expanded_value < reflected_value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, reflected_value
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = bounded(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = bounded(points[index])
    best = int(np.argmin(values))
    return np.clip(points[best], low, high), values[best]


def _search(cost, axes, low, high, starts=3):
    """Coarse grid over the axes, then a simplex from each of the best few grid points."""
    mesh = np.meshgrid(*axes, indexing="ij")
    candidates = np.column_stack([axis.ravel() for axis in mesh])
    values = np.array([cost(point) for point in candidates])
    best = (math.inf, None)
    for index in np.argsort(values)[:starts]:
        point, value = _simplex(cost, candidates[index], low, high)
        if value < best[0]:
            best = (value, point)
    return best


def ring_margin(time, value, step, stop, tail, floor):
    """Phase margin read from the VOUT response to a load step that the loop alone answers.

    VOUT at `step` is the level before the step and the largest deviation after it is the first
    drop D. From 70 % of D on the way down to `stop` the response is fitted as a constant, a slow
    tail that starts at `tail` seconds (the type II zero's RZ x CZ) and a damped cosine, against
    the same fit with no cosine or with a second real exponential in its place. A cosine whose
    largest excursion after the bottom of the drop is under `floor` volts, a fit that the cosine
    does not improve, or a damping of 0.95 or more gives a bound: the margin of a loop whose
    overshoot would be floor / D, which any lower margin would have shown above the floor."""
    time, value = _arrays(time, value)
    if not (math.isfinite(tail) and tail > 0 and math.isfinite(floor) and floor > 0):
        raise MeasureError("the tail time constant and the floor must be positive")
    mask = _window(time, step, stop)
    level = value_at(time, value, step)
    deviation = value[mask] - level
    if len(deviation) < 2:
        raise MeasureError("a window holds fewer than two samples")
    peak = int(np.argmax(np.abs(deviation)))
    drop = float(deviation[peak])
    if abs(drop) < floor:
        raise MeasureError("the step leaves no excursion above the floor")
    # The fit starts on the way down, at 70 % of the drop, because the ring is largest there and
    # a fit from the bottom alone lets a 20 uV step in the tail move a 65 degree margin by 10 degrees.
    first = int(np.nonzero(np.abs(deviation) >= RING_START * abs(drop))[0][0])
    start = time[mask][first]
    span = stop - start
    if span < 0.2 * tail:
        raise MeasureError("the window after the first drop is too short to carry the tail")

    # uniform grid, scaled to the drop
    grid = np.linspace(0.0, span, FIT_POINTS)
    spacing = grid[1]
    # bin means rather than point samples, to keep the averaging of the fine input
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    edges = np.clip(start + np.concatenate((grid - spacing / 2, [span + spacing / 2])), time[0], time[-1])
    means = np.diff(np.interp(edges, time, integral)) / np.diff(edges)
    samples = (means - level) / abs(drop)
    ones = np.ones_like(grid)
    tail_low, tail_high = math.log(tail / TAIL_SPAN), math.log(tail * TAIL_SPAN)
    tail_axis = np.linspace(tail_low, tail_high, 5)

    def tail_columns(log_tail):
        return [ones, np.exp(-grid / math.exp(log_tail))]

    # tail alone, and tail with a second real exponential
    alone, alone_point = _search(lambda x: _projection(np.column_stack(tail_columns(x[0])), samples)[0],
                                 [tail_axis], np.array([tail_low]), np.array([tail_high]), starts=1)
    fast_low, fast_high = math.log(2 * spacing), tail_low
    double, double_point = _search(
        lambda x: _projection(np.column_stack(tail_columns(x[0]) + [np.exp(-grid / math.exp(x[1]))]), samples)[0],
        [tail_axis, np.linspace(fast_low, fast_high, 12)], np.array([tail_low, fast_low]),
        np.array([tail_high, fast_high]))
    plain, plain_tail = (alone, alone_point[0]) if alone <= double else (double, double_point[0])

    # tail with a damped cosine: log tail, log omega, log sigma / omega
    omega_low, omega_high = math.log(2 * math.pi / (2 * span)), math.log(2 * math.pi / (16 * spacing))
    ratio_low, ratio_high = math.log(0.02), math.log(20.0)

    def ring_columns(x):
        omega = math.exp(x[1])
        sigma = omega * math.exp(x[2])
        envelope = np.exp(-sigma * grid)
        return np.column_stack(tail_columns(x[0]) + [envelope * np.cos(omega * grid), envelope * np.sin(omega * grid)])

    ringing, ring_point = _search(
        lambda x: _projection(ring_columns(x), samples)[0],
        [tail_axis, np.linspace(omega_low, omega_high, 24), np.linspace(math.log(0.05), math.log(5.0), 10)],
        np.array([tail_low, omega_low, ratio_low]), np.array([tail_high, omega_high, ratio_high]))
    coefficients = _projection(ring_columns(ring_point), samples)[1]
    ring = ring_columns(ring_point)[:, 2:] @ coefficients[2:]
    omega = math.exp(ring_point[1])
    sigma = omega * math.exp(ring_point[2])
    zeta = sigma / math.hypot(sigma, omega)
    ring_v = float(np.abs(ring[grid >= time[mask][peak] - start]).max()) * abs(drop)

    significance = (plain - ringing) / (ringing / len(grid))
    if ring_v >= floor and significance >= RING_SIGNIFICANCE and zeta < CRITICAL_ZETA:
        return RingResult(phase_margin_from_damping(zeta), False, zeta, omega / (2 * math.pi),
                          math.exp(ring_point[0]), math.sqrt(ringing / len(grid)) * abs(drop), drop, ring_v)
    bound = phase_margin_from_damping(damping_from_overshoot(floor / abs(drop)))
    return RingResult(bound, True, zeta, omega / (2 * math.pi), math.exp(plain_tail),
                      math.sqrt(plain / len(grid)) * abs(drop), drop, ring_v)


def margin_gap(ac_margin_deg, ring):
    """Degrees between an .ac margin and a ring result. A bound is only missed by an .ac margin under it."""
    if not math.isfinite(ac_margin_deg) or not math.isfinite(ring.margin_deg):
        raise MeasureError("a margin is not finite")
    if ring.bound:
        return max(0.0, ring.margin_deg - ac_margin_deg)
    return abs(ac_margin_deg - ring.margin_deg)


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
