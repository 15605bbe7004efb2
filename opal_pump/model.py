"""Behavioural model of opal-pump: mean VOUT, pump impedance, ripple, trim residue and reference noise."""

import math
from dataclasses import MISSING, dataclass, fields


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    vdd: float          # supply, V
    vref: float         # VREF at the trimmed code, V
    vref_step: float    # one TRIM_REF step, V
    divider: float      # VOUT / VFB
    i_divider: float    # divider current at VOUT, A
    offset: float       # error amplifier VFB - VREF with VEA at vea_zero, V
    gain: float         # error amplifier DC gain over the VEA span of the load, V/V
    vea_max: float      # top of the error amplifier swing, V
    gm_vi: float        # V-I converter, ICTRL per volt of VEA, A/V
    vea_zero: float     # VEA at which ICTRL extrapolates to zero, LED feed-forward on, V
    ratio: float        # MT to replica current ratio N
    duty: float         # share of the period that MT conducts, D
    r_phase1: float     # M3, M1, metal and ESR, ohm
    r_phase2: float     # M2, MT fully on, metal and ESR, ohm
    vref_noise: float   # integrated VREF noise from .noise, V rms
    f_pump: float = 1e6
    c_fly: float = 100e-9
    c_out: float = 470e-9
    esr_out: float = 0.02

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
        positive = [field.name for field in fields(self) if field.name not in ("offset", "vea_zero")]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name)!r}")
        if self.divider <= 1:
            raise ModelError(f"divider ratio {self.divider} must exceed 1")
        if self.duty >= 1:
            raise ModelError(f"duty {self.duty} must lie below 1")

    @classmethod
    def from_mapping(cls, values):
        names = {field.name for field in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(sorted(unknown))}")
        missing = [field.name for field in fields(cls) if field.name not in values and field.default is MISSING]
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        return cls(**values)


@dataclass(frozen=True)
class Operating:
    vout: float         # mean VOUT, V
    regulated: float    # where the loop puts VOUT, V
    pump_limit: float   # highest mean VOUT that the pump can give at this load, V
    headroom: float     # pump_limit - regulated, V
    vea: float          # VEA that the load needs, V
    saturated: bool


def output_impedance(f_pump, c_fly, r_phases, t_phases):
    """Doubler output impedance, sum over phases of coth(x/2) / (2 f C), x = t_phase / (R C).
    Equal phases give coth(x/2) / (f C): 1/(f C) when slow, sum of R / D when fast."""
    if len(r_phases) != len(t_phases) or not r_phases:
        raise ModelError("one resistance and one duration are needed for each phase")
    total = 0.0
    for resistance, duration in zip(r_phases, t_phases):
        if resistance <= 0 or duration <= 0:
            raise ModelError("phase resistances and durations must be positive")
        x = duration / (resistance * c_fly)
        total += 1.0 / math.tanh(x / 2.0)
    return total / (2.0 * f_pump * c_fly)


def pump_impedance(p):
    period = 1.0 / p.f_pump
    return output_impedance(p.f_pump, p.c_fly, (p.r_phase1, p.r_phase2),
                            ((1.0 - p.duty) * period, p.duty * period))


def loop_transconductance(p):
    """Pump output current per volt of VOUT, A/V: A_EA x gm_VI x N x D through the divider."""
    return p.gain * p.gm_vi * p.ratio * p.duty / p.divider


def vea_needed(p, i_out):
    return p.vea_zero + i_out / (p.gm_vi * p.ratio * p.duty)


def mean_vout(p, i_load):
    if i_load < 0:
        raise ModelError("the load current must not be negative")
    i_out = i_load + p.i_divider

    # loop set point and load shift
    regulated = p.divider * (p.vref + p.offset) - i_out / loop_transconductance(p)

    # pump at full drive
    pump_limit = 2.0 * p.vdd - i_out * pump_impedance(p)

    vea = vea_needed(p, i_out)
    saturated = pump_limit < regulated or vea > p.vea_max
    return Operating(vout=min(regulated, pump_limit), regulated=regulated, pump_limit=pump_limit,
                     headroom=pump_limit - regulated, vea=vea, saturated=saturated)


def ripple_pp(p, i_load):
    """VOUT ripple at the load: C_OUT alone carries the load while MT is off, and its ESR
    sees the step of the phase-2 current i_out / D."""
    i_out = i_load + p.i_divider
    return i_out * (1.0 - p.duty) / (p.f_pump * p.c_out) + p.esr_out * i_out / p.duty


def trim_residue(p):
    """Largest VOUT error left by TRIM_REF: half a step through the divider."""
    return p.divider * p.vref_step / 2.0


def widest_step(readings):
    """Largest change between neighbouring codes of a ladder read code by code."""
    if len(readings) < 2:
        raise ModelError("a ladder needs readings at two codes at least")
    return max(abs(high - low) for low, high in zip(readings, readings[1:]))


def led_trim_residue(currents):
    """Largest LED current error left by TRIM_LED, as a fraction. The steps are geometric, so a
    part in the widest gap between neighbours a and b lands sqrt(b / a) - 1 from the nearer one."""
    if len(currents) < 2 or min(currents) <= 0:
        raise ModelError("TRIM_LED needs positive currents at two codes at least")
    widest = max(max(low, high) / min(low, high) for low, high in zip(currents, currents[1:]))
    return math.sqrt(widest) - 1.0


def noise_at_vout(p):
    """Reference noise at VOUT, an estimate from .noise: ngspice has no periodic noise
    analysis, and its devices are silent in transient."""
    return p.divider * p.vref_noise
