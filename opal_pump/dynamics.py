"""Averaged loop dynamics of opal-pump for load steps and LED pulse trains."""

import math
from dataclasses import dataclass, fields

import numpy as np

from . import model

# fixed integration step, about a thirtieth of RZ x CP at the corners
STEP = 20e-9
ILED = 20e-3


@dataclass(frozen=True)
class Loop:
    gm_ea: float        # error amplifier, output current per volt of VFB, A/V
    i_source: float     # largest current into VEA, A
    i_sink: float       # largest current out of VEA, A
    rz: float           # type II network, ohm
    cz: float           # F
    cp: float           # VEA to ground with the V-I input, F
    i_ff: float         # ICTRL added while LED_ON is high, A

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise model.ModelError(f"loop parameter {field.name} is not a finite number: {value!r}")
            if value <= 0:
                raise model.ModelError(f"loop parameter {field.name} must be positive, not {value!r}")


def vea_vi_zero(p, loop):
    """VEA below which the V-I converter gives no current. vea_zero is the tangent's zero with the
    feed-forward on, so the converter's own share starts i_ff / gm_vi higher."""
    return p.vea_zero + loop.i_ff / p.gm_vi


class Averaged:
    """The loop's equations over one pump period, with the constants of a corner worked out once."""

    def __init__(self, p, loop):
        self.p = p
        self.loop = loop
        self.r_out = model.pump_impedance(p)
        self.gain_pump = p.ratio * p.duty
        self.vi_zero = vea_vi_zero(p, loop)

    def pump_current(self, vea, vout, led):
        """Mean current into VOUT: N x D x ICTRL, at most what the pump's impedance lets through."""
        p = self.p
        i_ctrl = p.gm_vi * max(vea - self.vi_zero, 0.0) + (self.loop.i_ff if led else 0.0)
        limit = max((2.0 * p.vdd - vout) / self.r_out, 0.0)
        return min(self.gain_pump * i_ctrl, limit)

    def amplifier_current(self, vea, vout):
        """Transconductance with the model's DC gain: zero where VFB = VREF + offset - (VEA - vea_zero) / gain."""
        p, loop = self.p, self.loop
        error = p.vref + p.offset - (vea - p.vea_zero) / p.gain - vout / p.divider
        return min(max(loop.gm_ea * error, -loop.i_sink), loop.i_source)

    def output(self, vcap, vea, i_load, led):
        """VOUT across C_OUT and its ESR, and the pump current. At the pump's impedance limit its
        current depends on VOUT, so the divider of ESR and pump impedance is solved there."""
        p = self.p
        i_pump = self.pump_current(vea, vcap, led)
        vout = vcap + p.esr_out * (i_pump - i_load - p.i_divider)
        if self.pump_current(vea, vout, led) < i_pump:
            vout = (vcap + p.esr_out * (2.0 * p.vdd / self.r_out - i_load - p.i_divider)) / (1.0 + p.esr_out / self.r_out)
            i_pump = self.pump_current(vea, vout, led)
        return vout, i_pump

    def derivatives(self, vcap, vea, vcz, i_load, led):
        p, loop = self.p, self.loop
        vout, i_pump = self.output(vcap, vea, i_load, led)
        i_zero = (vea - vcz) / loop.rz
        dvea = (self.amplifier_current(vea, vout) - i_zero) / loop.cp
        if vea <= 0.0 and dvea < 0 or vea >= p.vea_max and dvea > 0:
            dvea = 0.0
        # the zero capacitor's floor holds it at the converter's threshold
        dvcz = i_zero / loop.cz
        if vcz <= self.vi_zero and dvcz < 0:
            dvcz = 0.0
        return (i_pump - i_load - p.i_divider) / p.c_out, dvea, dvcz

    def at_rest(self, i_load, led):
        """Settled state (VCAP, VEA, VCZ): the pump carries the load and the amplifier's current is zero."""
        p = self.p
        i_out = i_load + p.i_divider
        i_ctrl = i_out / self.gain_pump - (self.loop.i_ff if led else 0.0)
        if i_ctrl < 0:
            raise model.ModelError("the feed-forward alone exceeds the load, so the loop has no settled state")
        vea = self.vi_zero + i_ctrl / p.gm_vi
        if vea > p.vea_max:
            raise model.ModelError(f"the load needs VEA {vea:.3f} V, above the amplifier's swing")
        vout = p.divider * (p.vref + p.offset - (vea - p.vea_zero) / p.gain)
        if (2.0 * p.vdd - vout) / self.r_out < i_out:
            raise model.ModelError("the pump cannot carry the load at the regulated VOUT")
        return vout, vea, vea


@dataclass
class Trace:
    time: np.ndarray
    vout: np.ndarray
    vea: np.ndarray
    led: np.ndarray


def simulate(p, loop, pulses, stop, step=STEP, every=5, i_led=ILED):
    """Heun's method at a fixed step from the settled 0 mA state. pulses holds (start, width) of
    each LED_ON; the LED current and the feed-forward follow LED_ON at once. One point in every
    `every` steps is kept."""
    if step <= 0 or stop <= step or every < 1:
        raise model.ModelError("the step and the run must be positive, and the run longer than a step")
    edges = sorted(pulses)
    for (start, width), following in zip(edges, edges[1:] + [(math.inf, 0.0)]):
        if width <= 0 or start < 0 or start + width > following[0]:
            raise model.ModelError("LED pulses must have a positive width and must not overlap")

    plant = Averaged(p, loop)
    vcap, vea, vcz = plant.at_rest(0.0, False)
    count = int(round(stop / step))
    kept = count // every + 1
    trace = Trace(np.empty(kept), np.empty(kept), np.empty(kept), np.empty(kept))
    index = 0
    pulse = 0
    derivatives = plant.derivatives
    for n in range(count + 1):
        t = n * step
        while pulse < len(edges) and t >= edges[pulse][0] + edges[pulse][1]:
            pulse += 1
        led = pulse < len(edges) and t >= edges[pulse][0]
        i_load = i_led if led else 0.0
        if n % every == 0:
            trace.time[index] = t
            trace.vout[index] = plant.output(vcap, vea, i_load, led)[0]
            trace.vea[index] = vea
            trace.led[index] = led
            index += 1
        if n == count:
            break

        # predictor and corrector under the load of this step
        d1 = derivatives(vcap, vea, vcz, i_load, led)
        d2 = derivatives(vcap + step * d1[0], vea + step * d1[1], vcz + step * d1[2], i_load, led)
        vcap += step * (d1[0] + d2[0]) / 2
        vea = min(max(vea + step * (d1[1] + d2[1]) / 2, 0.0), p.vea_max)
        vcz = max(vcz + step * (d1[2] + d2[2]) / 2, plant.vi_zero)
    return trace
