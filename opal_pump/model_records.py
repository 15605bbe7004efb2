"""Records too long for CI, on the behavioural model: trim yield, droop over the supply, and an LED pulse train."""

import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import dynamics, model, trim
from .design import TRIM_DESIGN
from .trim import ILED_TARGET, MID_CODE

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
VOUT_TARGET = 4.75
VOUT_BAND = 0.03
LED_BAND = 0.05
LED_STRETCH = 0.03
DESIGN_DIVIDER = VOUT_TARGET / TRIM_DESIGN.vref_target
# the trim bench's LED current after trim at VOUT 4.6075 / 4.8925 V and LED 3.1 / 4.0 V
LED_CORNERS = ("iled_46075_31_ma", "iled_46075_40_ma", "iled_48925_31_ma", "iled_48925_40_ma")
PARTS = 10000
PART_SEED = 1

SUPPLIES = (3.0, 3.3, 3.6)
PULSE_WIDTH = 60e-6
REST = 40e-6
AFTER = 100e-6
# the top bench's settled window ahead of LED_ON
SETTLED = 20e-6
TRAIN_PERIOD = 1e-3
# a faster train beside the record's, to show where pulses start to interact
STRESS_PERIOD = 150e-6
TRAIN_PULSES = 100
TRAIN_CORNER_PLOTTED = "tt"
TRAIN_SETTLED = 0.1e-3

# admittance readings of the dyn_ea deck: well below the zero, near it, far above it
ADMITTANCE = {"low": (0.1, "0p1hz"), "zero": (2e3, "2khz"), "high": (20e6, "20mhz")}

MAKE_COMMANDS = [
    "signoff sim signoff/opal_pump.toml model --corner tt,slow_cold,slow_hot,fast_hot -j 2 --out build/records/model",
    "signoff sim signoff/opal_pump.toml trim --corner tt,slow_cold,slow_hot,fast_hot --samples 20 -j 2 "
    "--out build/records/model_trim",
    "signoff sim benches/model_records.toml dyn_ea dyn_ff --corner tt,slow_cold,slow_hot,fast_hot -j 2 "
    "--out build/records/model_blocks",
]


class RecordError(RuntimeError):
    pass


# run logs

FIGURE = re.compile(r"^(\w+) =(?: (.*))?$")


def read_figures(path):
    """Every `name = number` line of a run's log. A line of that form that holds no number fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2] or "")
        except ValueError:
            raise RecordError(f"{path}: {line.strip()!r} holds no number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {line.strip()!r} is not finite")
        found[match[1]] = value
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"the run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def bench_failure(path):
    """The line in which a command bench says why it stopped, if it did."""
    path = Path(path)
    if not path.is_file():
        return f"{path} is missing"
    for line in path.read_text().splitlines():
        if re.match(r"^\w[\w ]* bench failed: ", line):
            return line.strip()
    return None


def model_parameters(found):
    values = {name[len("param_"):]: value for name, value in found.items() if name.startswith("param_")}
    if not values:
        raise RecordError("the model bench printed no parameters")
    return model.Parameters.from_mapping(values)


# error amplifier and feed-forward from the block decks

def type_two_network(low, zero, high):
    """Output conductance G, RZ, CZ and CP from the admittance at VEA, each point (hertz, complex
    siemens), for Y = G + jwCZ / (1 + jwRZCZ) + jwCP. G comes from the lowest point, CP from the
    imaginary part of the highest, RZ and CZ from the one near the zero; a few passes separate CP
    from the branch."""
    for frequency, _ in (low, zero, high):
        if not frequency > 0:
            raise RecordError("the admittance frequencies must be positive")
    if not low[0] < zero[0] < high[0]:
        raise RecordError("the admittance points must rise in frequency")
    g = low[1].real
    w_zero, w_high = 2 * math.pi * zero[0], 2 * math.pi * high[0]
    cp = high[1].imag / w_high
    rz = cz = math.nan
    for _ in range(6):
        branch = zero[1] - g - 1j * w_zero * cp
        if branch == 0:
            raise RecordError("the admittance near the zero holds no RZ-CZ branch")
        impedance = 1 / branch
        if impedance.imag >= 0:
            raise RecordError("the RZ-CZ branch does not look capacitive near the zero")
        rz, cz = impedance.real, -1 / (w_zero * impedance.imag)
        cp = (high[1].imag - (1j * w_high * cz / (1 + 1j * w_high * rz * cz)).imag) / w_high
    if not all(math.isfinite(value) and value > 0 for value in (g, rz, cz, cp)):
        raise RecordError(f"the admittance gives no positive network (G {g:.3g}, RZ {rz:.3g}, CZ {cz:.3g}, CP {cp:.3g})")
    return g, rz, cz, cp


def admittance(found, key):
    frequency, suffix = ADMITTANCE[key]
    real, imaginary = need(found, f"ea_y_re_{suffix}", f"ea_y_im_{suffix}")
    return frequency, complex(real, imaginary)


def loop_parameters(amplifier, feed_forward):
    """dynamics.Loop from the dyn_ea and dyn_ff figures, and the amplifier's output conductance."""
    gm, source, sink = need(amplifier, "ea_gm_ua_per_v", "ea_source_ua", "ea_sink_ua")
    (i_ff,) = need(feed_forward, "ff_ictrl_mid_ua")
    g, rz, cz, cp = type_two_network(*(admittance(amplifier, key) for key in ("low", "zero", "high")))
    loop = dynamics.Loop(gm_ea=gm * 1e-6, i_source=source * 1e-6, i_sink=sink * 1e-6, rz=rz, cz=cz, cp=cp,
                         i_ff=i_ff * 1e-6)
    return loop, g


# trim yield

def seed_figures(found):
    """What a trim bench run says about its part: its codes, VREF at mid code and after trim at 27 C,
    the LED current after trim at 27 C and at mid codes at the corner, and the LED current after trim
    at each VOUT and LED corner over that at 27 C."""
    ref_code, led_code, vref_mid, vref_trimmed, iled_trim, iled_untrimmed = need(
        found, "ref_code", "led_code", "vref_untrimmed_v", "vref_trimmed_v", "iled_trim_ma", "iled_untrimmed_ma")
    at_corner = need(found, *LED_CORNERS)
    if min(iled_trim, iled_untrimmed, *at_corner) <= 0 or min(vref_mid, vref_trimmed) <= 0:
        raise RecordError("the trim run printed a current or a VREF that is not positive")
    return {"ref_code": int(ref_code), "led_code": int(led_code), "vref_mid": vref_mid, "vref_trimmed": vref_trimmed,
            "iled_trim": iled_trim * 1e-3, "iled_untrimmed": iled_untrimmed * 1e-3,
            "carry": tuple(value / iled_trim for value in at_corner)}


def ref_step(seeds):
    """Mean TRIM_REF step, from the seeds that the trim moved off mid code: both VREF readings are at 27 C."""
    steps = [(seed["vref_trimmed"] - seed["vref_mid"]) / (seed["ref_code"] - MID_CODE)
             for seed in seeds if seed["ref_code"] != MID_CODE]
    if not steps:
        raise RecordError("no seed left mid code, so the TRIM_REF step is not measured")
    return float(np.mean(steps))


def led_ratio(seeds):
    """Mean TRIM_LED ratio a code, from seeds whose current at mid codes was read at 27 C (the tt
    corner) and which the trim moved off mid code."""
    logs = [math.log(seed["iled_trim"] / seed["iled_untrimmed"]) / (seed["led_code"] - MID_CODE)
            for seed in seeds if seed["led_code"] != MID_CODE]
    if not logs:
        raise RecordError("no seed left mid code, so the TRIM_LED ratio is not measured")
    return math.exp(float(np.mean(logs)))


def with_mid_current(seeds, ratio):
    """The seeds with their LED current at mid codes and 27 C, brought back along the TRIM_LED ladder."""
    return [seed | {"iled_mid": seed["iled_trim"] / ratio ** (seed["led_code"] - MID_CODE)} for seed in seeds]


def trim_runs(folder, corner):
    """The nominal run and the mismatch samples of one corner, in sample order."""
    base = Path(folder) / "spec" / "trim"
    samples = []
    for path in base.glob(f"{corner}_sample_*"):
        number = path.name[len(corner) + len("_sample_"):]
        if number.isdigit():
            samples.append((int(number), path / "command.log"))
    return base / corner / "command.log", [path for _, path in sorted(samples)]


def fit_spread(seeds):
    """Mean and covariance of VREF and the LED current at mid codes over the mismatch seeds."""
    if len(seeds) < 3:
        raise RecordError(f"{len(seeds)} seeds are too few to fit a spread")
    data = np.array([[seed["vref_mid"], seed["iled_mid"]] for seed in seeds])
    return data.mean(axis=0), np.cov(data, rowvar=False)


class Part:
    """A model part on the measured ladders: TRIM_REF linear, TRIM_LED geometric and independent of TRIM_REF."""

    def __init__(self, vref_mid, iled_mid, ref_step, led_ratio):
        self.vref_mid, self.iled_mid = vref_mid, iled_mid
        self.ref_step, self.led_ratio = ref_step, led_ratio

    def read_vref(self, code):
        return self.vref_mid + self.ref_step * (code - MID_CODE)

    def read_iled(self, ref_code, led_code):
        return self.iled_mid * self.led_ratio ** (led_code - MID_CODE)


def vout_in_band(vout):
    return abs(vout - VOUT_TARGET) <= VOUT_BAND * VOUT_TARGET


def led_error(current):
    return abs(current - ILED_TARGET) / ILED_TARGET


STAGES = ("before trim, 27 C", "after trim, 27 C", "before trim, corner", "after trim, corner")
TESTS = ("vout", "led", "led_stretch", "both")


def judge(vout_ok, led_worst):
    return {"vout": vout_ok, "led": led_worst <= LED_BAND, "led_stretch": led_worst <= LED_STRETCH,
            "both": vout_ok and led_worst <= LED_BAND}


def part_outcome(part, carry, vout_at_corner):
    """Pass or fail of one part at each stage. vout_at_corner(vref) gives the part's VOUT at the
    corner at each load, or None where the corner has no model. A trim that ends at a range end
    fails every test after trim."""
    outcome = {}
    vref, iled = part.read_vref(MID_CODE), part.read_iled(MID_CODE, MID_CODE)
    outcome[STAGES[0]] = judge(vout_in_band(vref * DESIGN_DIVIDER), led_error(iled))
    corner_vout = vout_at_corner(vref) if vout_at_corner else None
    outcome[STAGES[2]] = judge(corner_vout is not None and all(map(vout_in_band, corner_vout)),
                               max(led_error(iled * ratio) for ratio in carry))
    try:
        codes = trim.trim(part.read_vref, part.read_iled, TRIM_DESIGN)
    except trim.RangeError:
        failed = dict.fromkeys(TESTS, False)
        outcome[STAGES[1]] = outcome[STAGES[3]] = failed
        return outcome, None
    outcome[STAGES[1]] = judge(vout_in_band(codes["vref"] * DESIGN_DIVIDER), led_error(codes["iled"]))
    corner_vout = vout_at_corner(codes["vref"]) if vout_at_corner else None
    worst = max(led_error(codes["iled"] * ratio) for ratio in carry)
    outcome[STAGES[3]] = judge(corner_vout is not None and all(map(vout_in_band, corner_vout)), worst)
    return outcome, {"led_worst": worst, "ref_code": codes["ref_code"], "led_code": codes["led_code"],
                     "vout": corner_vout}


def trim_yield(seeds, ref_step, led_ratio, vout_at_corner, parts=PARTS, seed=PART_SEED):
    """Model parts drawn from the seeds' spread of VREF and LED current at mid codes, on ladders of
    ref_step and led_ratio, each trimmed by the production procedure and carried to the corner by
    the LED ratios of a seed picked at random."""
    mean, covariance = fit_spread(seeds)
    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(mean, covariance, size=parts)
    picks = generator.integers(len(seeds), size=parts)

    passed = {stage: dict.fromkeys(TESTS, 0) for stage in STAGES}
    range_failures = 0
    led_worst = 0.0
    vout_extremes = [math.inf, -math.inf]
    for (vref_mid, iled_mid), pick in zip(drawn, picks):
        outcome, trimmed = part_outcome(Part(vref_mid, iled_mid, ref_step, led_ratio), seeds[pick]["carry"],
                                        vout_at_corner)
        for stage, tests in outcome.items():
            for test, ok in tests.items():
                passed[stage][test] += ok
        if trimmed is None:
            range_failures += 1
            continue
        led_worst = max(led_worst, trimmed["led_worst"])
        if trimmed["vout"] is not None:
            vout_extremes = [min(vout_extremes[0], *trimmed["vout"]), max(vout_extremes[1], *trimmed["vout"])]
    return {"parts": parts, "mean": mean, "covariance": covariance, "ref_step": ref_step, "led_ratio": led_ratio,
            "yield": {stage: {test: count / parts for test, count in tests.items()} for stage, tests in passed.items()},
            "range_failures": range_failures, "led_worst": led_worst,
            "vout_extremes": vout_extremes if math.isfinite(vout_extremes[0]) else None}


def vout_carrier(params, nominal):
    """VOUT of a part at the corner, at 0 and 20 mA, from the model with the part's VREF moved by the
    nominal part's change from 27 C to the corner (the model bench and the nominal trim run trim the
    same part)."""
    ratio = params.vref / nominal["vref_trimmed"]
    if not math.isfinite(ratio):
        raise RecordError("the nominal trim run printed no trimmed VREF")

    def at_corner(vref):
        moved = replace(params, vref=vref * ratio)
        levels = [model.mean_vout(moved, load) for load in (0.0, ILED_TARGET)]
        if any(level.saturated for level in levels):
            return (math.nan, math.nan)
        return tuple(level.vout for level in levels)
    return at_corner


# droop and pulse trains

def pulse_figures(time_axis, vout, starts, width, settled=SETTLED):
    """Per pulse: mean VOUT over the settled window ahead of it, the lowest VOUT during it, and the droop."""
    time_axis, vout = np.asarray(time_axis, float), np.asarray(vout, float)
    if time_axis.shape != vout.shape or time_axis.ndim != 1 or len(time_axis) < 2:
        raise RecordError("a trace needs a time axis and VOUT of the same length")
    if not np.all(np.isfinite(vout)) or np.any(np.diff(time_axis) <= 0):
        raise RecordError("a trace must have a rising time axis and finite VOUT")
    before, lowest = [], []
    for start in starts:
        if start - settled < time_axis[0] or start + width > time_axis[-1]:
            raise RecordError(f"the pulse at {start * 1e6:.1f} us or its settled window lies outside the trace")
        ahead = slice(np.searchsorted(time_axis, start - settled), np.searchsorted(time_axis, start))
        during = slice(np.searchsorted(time_axis, start), np.searchsorted(time_axis, start + width, side="right"))
        if ahead.stop - ahead.start < 2 or during.stop - during.start < 2:
            raise RecordError("a window holds fewer than two points")
        before.append(float(np.mean(vout[ahead])))
        lowest.append(float(np.min(vout[during])))
    before, lowest = np.array(before), np.array(lowest)
    return {"before": before, "lowest": lowest, "droop": before - lowest}


def train_summary(figures):
    """How the pulses of a train move from the first: the change of VOUT ahead of a pulse and of the droop."""
    before, droop = figures["before"], figures["droop"]
    if len(before) < 2:
        raise RecordError("a train needs two pulses at least")
    return {"droop_first": droop[0], "droop_last": droop[-1], "droop_min": droop.min(), "droop_max": droop.max(),
            "before_first": before[0], "before_last": before[-1],
            "before_shift": before[-1] - before[0], "droop_shift": droop[-1] - droop[0],
            "before_spread": before.max() - before.min(), "droop_spread": droop.max() - droop.min(),
            "settled_pulse": settled_pulse(before)}


def settled_pulse(before, within=TRAIN_SETTLED):
    """First pulse (counted from 1) from which VOUT ahead of every pulse stays within `within` of the last."""
    outside = np.flatnonzero(np.abs(np.asarray(before) - before[-1]) > within)
    return int(outside[-1]) + 2 if outside.size else 1


def single_pulse(params, loop):
    trace = dynamics.simulate(params, loop, [(REST, PULSE_WIDTH)], REST + PULSE_WIDTH + AFTER)
    figures = pulse_figures(trace.time, trace.vout, [REST], PULSE_WIDTH)
    return {"before": figures["before"][0], "lowest": figures["lowest"][0], "droop": figures["droop"][0]}


def train(params, loop, period=TRAIN_PERIOD):
    starts = [REST + index * period for index in range(TRAIN_PULSES)]
    trace = dynamics.simulate(params, loop, [(start, PULSE_WIDTH) for start in starts], starts[-1] + period)
    return trace, starts, pulse_figures(trace.time, trace.vout, starts, PULSE_WIDTH)


# transistor figures of the top bench, as the project's documents give them

def typical_droop(datasheet):
    """The top bench's droop at tt in the datasheet's Results, mV."""
    match = re.search(r"(?m)^\| VOUT droop on the 20 mA pulse \| ([\d.]+) \| mV \|", datasheet)
    if not match:
        raise RecordError("the datasheet gives no typical droop of the top bench")
    return {"tt": float(match[1])}


def worst_droop(readme):
    """The top bench's worst droop and its corner in the README's Results, mV."""
    match = re.search(r"(?m)^\| VOUT droop, 0 to 20 mA \| top \| [^|]* \| ([\d.]+) mV \| (\w+) \|", readme)
    if not match:
        raise RecordError("the README gives no worst droop of the top bench")
    return {match[2]: float(match[1])}


def transistor_levels(datasheet):
    """Mean VOUT at 0 and 20 mA at tt from the datasheet's Results."""
    match = re.search(r"(?m)^\| VOUT at 0 mA / 20 mA \(mean\) \| ([\d.]+) / ([\d.]+) \| V \|", datasheet)
    if not match:
        raise RecordError("the datasheet gives no mean VOUT at 0 and 20 mA")
    return float(match[1]), float(match[2])


# the record

def period_label(period):
    return f"{period * 1e3:g} ms" if period >= 1e-3 else f"{period * 1e6:g} us"


def percent(fraction):
    return f"{fraction * 100:.2f}"


def signoff_complaints(log):
    """Lines of a signoff sim log that report a failed run or a missed row."""
    log = Path(log)
    if not log.is_file():
        return [f"{log} is missing"]
    pattern = re.compile(r"\b(fail|failed|fails|found nothing|missed|error|timed out)\b", re.IGNORECASE)
    return [line.strip() for line in log.read_text().splitlines() if pattern.search(line)]


class Record:
    def __init__(self, records):
        self.records = Path(records)
        self.failures = []
        self.params, self.bench, self.loops, self.single = {}, {}, {}, {}

    def fail(self, text):
        self.failures.append(text)

    def load_corner(self, corner):
        log = self.records / "model" / "spec" / "model" / corner / "command.log"
        try:
            found = read_figures(log)
            self.bench[corner] = found
            self.params[corner] = model_parameters(found)
        except (RecordError, model.ModelError) as error:
            self.fail(f"model bench at {corner}: {error}")
        stopped = bench_failure(log)
        if stopped and log.is_file():
            self.fail(f"model bench at {corner}: {stopped}")

        blocks = self.records / "model_blocks" / "spec"
        try:
            amplifier = read_figures(blocks / "dyn_ea" / corner / "run.log")
            feed_forward = read_figures(blocks / "dyn_ff" / corner / "run.log")
            self.loops[corner] = (*loop_parameters(amplifier, feed_forward), feed_forward)
        except (RecordError, model.ModelError) as error:
            self.fail(f"block decks at {corner}: {error}")

    # model bench against the transistors

    def agreement_rows(self):
        rows = []
        for corner in CORNERS:
            found = self.bench.get(corner, {})
            if "vout_gap_mv" in found:
                gap = found["vout_gap_mv"]
                rows.append(f"| {corner} | {found['vout_model_v']:.4f} | {found['vout_macro_v']:.4f} | {gap:.2f} | "
                            f"{'met' if gap <= 25 else '**missed**'} |")
            else:
                predicted = f"{found['vout_model_v']:.4f}" if "vout_model_v" in found else "no figure"
                rows.append(f"| {corner} | {predicted} | no figure | | **failed** |")
        return rows

    # trim yield

    def trim_section(self):
        lines = []
        spread_rows, yield_rows, note_rows = [], [], []
        loaded, fits = {}, {}
        for corner in CORNERS:
            nominal_log, sample_logs = trim_runs(self.records / "model_trim", corner)
            try:
                if len(sample_logs) != 20:
                    raise RecordError(f"{len(sample_logs)} mismatch samples, not 20")
                seeds = []
                for log in sample_logs:
                    stopped = bench_failure(log)
                    if stopped:
                        raise RecordError(f"{log.parent.name}: {stopped}")
                    seeds.append(seed_figures(read_figures(log)))
                loaded[corner] = (seed_figures(read_figures(nominal_log)), seeds)
            except RecordError as error:
                self.fail(f"trim runs at {corner}: {error}")
                yield_rows.append(f"| {corner} | all | **failed**: {error} | | | | |")

        # the LED current at mid codes is read at 27 C only at tt
        ratio = None
        try:
            if "tt" not in loaded:
                raise RecordError("the tt seeds are missing")
            ratio = led_ratio(loaded["tt"][1])
        except RecordError as error:
            self.fail(f"TRIM_LED ratio: {error}")

        for corner in CORNERS:
            if corner not in loaded:
                continue
            nominal, seeds = loaded[corner]
            try:
                if ratio is None:
                    raise RecordError("no TRIM_LED ratio")
                step = ref_step(seeds)
            except RecordError as error:
                self.fail(f"trim yield at {corner}: {error}")
                yield_rows.append(f"| {corner} | all | **failed**: {error} | | | | |")
                continue
            seeds = with_mid_current(seeds, ratio)

            carrier = None
            if corner in self.params:
                if self.bench[corner].get("ref_code") != nominal["ref_code"]:
                    self.fail(f"trim yield at {corner}: the model bench and the nominal trim run chose "
                              f"TRIM_REF {self.bench[corner].get('ref_code')} and {nominal['ref_code']}")
                else:
                    carrier = vout_carrier(self.params[corner], nominal)
            if carrier is None:
                self.fail(f"trim yield at {corner}: no model parameters, so VOUT is not carried to the corner")
            result = trim_yield(seeds, step, ratio, carrier)

            mean, covariance = result["mean"], result["covariance"]
            fits[corner] = mean
            sigma = np.sqrt(np.diag(covariance))
            spread_rows.append(
                f"| {corner} | {len(seeds)} | {mean[0]:.4f} | {sigma[0] * 1e3:.2f} | {mean[1] * 1e3:.2f} | "
                f"{sigma[1] * 1e3:.3f} | {covariance[0, 1] / (sigma[0] * sigma[1]):+.2f} | "
                f"{result['ref_step'] * 1e3:.2f} | "
                + (f"{self.params[corner].vref_step * 1e3:.2f} | " if corner in self.params else "no model | ")
                + f"{(result['led_ratio'] - 1) * 100:.2f} |")
            for stage in STAGES:
                found = result["yield"][stage]
                vout = percent(found["vout"]) if carrier or "corner" not in stage else "no model"
                both = percent(found["both"]) if carrier or "corner" not in stage else "no model"
                yield_rows.append(f"| {corner} | {stage} | {vout} | {percent(found['led'])} | "
                                  f"{percent(found['led_stretch'])} | {both} |")
            extremes = result["vout_extremes"]
            note_rows.append(f"| {corner} | {result['range_failures']} | {result['led_worst'] * 100:.2f} | "
                             + (f"{extremes[0]:.4f} to {extremes[1]:.4f} |" if extremes else "no model |"))

        lines += [
            "## Trim yield",
            "",
            "The trim bench (`signoff sim signoff/opal_pump.toml trim --samples 20`) ran at each corner over its 20 fixed",
            "mismatch seeds, on the schematics with the extracted bandgap core. Each seed gives its trim codes, VREF at",
            "mid code and after trim at 27 C, its LED current after trim at 27 C, and its LED current after trim at",
            "the corner's four VOUT and LED forward-drop extremes. The TRIM_REF step is the mean over the seeds that",
            "left mid code of the VREF change a code. The TRIM_LED ratio comes from the tt seeds that left mid code,",
            "whose current at mid codes the bench reads at 27 C, and brings every seed's current after trim back to",
            "mid codes. A bivariate normal fitted to VREF and the LED current at mid codes of the 20 seeds gives",
            f"{PARTS} model parts at each corner (seed {PART_SEED}), which read linear TRIM_REF and geometric TRIM_LED",
            "ladders, and `trim.trim` picks their codes exactly as in production. A part whose best code lies at an",
            "end of a range fails every test after trim.",
            "",
            "VOUT at 27 C is VREF through the design divider (4.75 / 1.222). At the corner it is the model's mean VOUT at",
            "0 and 20 mA with the corner's parameters, with the part's VREF moved by the nominal part's change from 27 C",
            "to the corner (the model bench's VREF over the nominal trim run's). The LED current at the corner is the",
            "part's current at 27 C times the four ratios of a seed drawn at random, and the worst of the four is judged.",
            "The limits are the specification's: VOUT within 4.75 V +/-3 %, the LED current within 20 mA +/-5 %, and",
            "+/-3 % as the stretch. The seeds' spreads below come from the schematics (extracted bandgap core).",
            "",
            "| corner | seeds | VREF, mid code (V) | sigma (mV) | LED current, mid codes (mA) | sigma (mA) | correlation | TRIM_REF step, seeds (mV) | widest TRIM_REF step, model bench (mV) | TRIM_LED step (%) |",
            "|---|---|---|---|---|---|---|---|---|---|",
            *spread_rows,
            "",
            "Yield over the model parts, in percent:",
            "",
            "| corner | stage | VOUT +/-3 % | LED +/-5 % | LED +/-3 % (stretch) | VOUT and LED +/-5 % |",
            "|---|---|---|---|---|---|",
            *yield_rows,
            "",
            "| corner | parts at a range end | worst LED error after trim at the corner (%) | VOUT after trim at the corner (V) |",
            "|---|---|---|---|",
            *note_rows,
            ""]
        if "slow_cold" in fits and "slow_hot" in fits and np.allclose(fits["slow_cold"], fits["slow_hot"], rtol=1e-6):
            lines += ["The slow_cold and slow_hot seeds are the same ss parts, so they agree at 27 C and part only at "
                      "the corner.", ""]
        if ratio is not None:
            lines += [f"The TRIM_LED ratio from the tt seeds is {ratio:.4f} a code, against {TRIM_DESIGN.led_ratio} "
                      "in the trim's design numbers.", ""]
        lines += ["The fit leaves out what the trim bench does not print: the mismatch of the divider and the error",
                  "amplifier's offset (VOUT at 27 C uses the design divider and no offset), and any link between a part's",
                  "spread and its change to the corner. Twenty seeds fix a sigma to about +/-16 %.", ""]
        return lines

    # droop and ripple

    def droop_section(self, transistors, levels):
        lines = ["## Droop and ripple over the supply", ""]
        parameter_rows, droop_rows, compare_rows = [], [], []
        for corner in CORNERS:
            if corner not in self.params or corner not in self.loops:
                droop_rows.append(f"| {corner} | | **failed**: no parameters | | | | |")
                continue
            params = self.params[corner]
            loop, conductance, feed_forward = self.loops[corner]
            share = params.ratio * params.duty * loop.i_ff / (ILED_TARGET + params.i_divider)
            parameter_rows.append(
                f"| {corner} | {loop.gm_ea * 1e6:.2f} | {loop.i_source * 1e6:.2f} / {loop.i_sink * 1e6:.2f} | "
                f"{loop.rz / 1e6:.3f} | {loop.cz * 1e12:.1f} | {loop.cp * 1e12:.2f} | "
                f"{loop.gm_ea / conductance:.0f} / {params.gain:.0f} | {loop.i_ff * 1e6:.1f} | {share * 100:.0f} |")
            for vdd in SUPPLIES:
                at_supply = replace(params, vdd=vdd)
                try:
                    found = single_pulse(at_supply, loop)
                except (RecordError, model.ModelError) as error:
                    self.fail(f"droop at {corner}, {vdd} V: {error}")
                    droop_rows.append(f"| {corner} | {vdd:.1f} | **failed**: {error} | | | | |")
                    continue
                ripple = model.ripple_pp(at_supply, ILED_TARGET)
                headroom = model.mean_vout(at_supply, ILED_TARGET).headroom
                droop_rows.append(f"| {corner} | {vdd:.1f} | {found['before']:.4f} | {found['lowest']:.4f} | "
                                  f"{found['droop'] * 1e3:.1f} | {ripple * 1e3:.1f} | {headroom:.2f} |")
                if abs(vdd - params.vdd) < 1e-9:
                    self.single[corner] = found
                if abs(vdd - params.vdd) < 1e-9 and corner in transistors:
                    comparable = found["droop"] + ripple / 2
                    compare_rows.append(f"| {corner} | {found['droop'] * 1e3:.1f} | {comparable * 1e3:.1f} | "
                                        f"{transistors[corner]:.0f} | {transistors[corner] - comparable * 1e3:+.1f} |")
        for corner in transistors:
            if corner not in CORNERS:
                self.fail(f"the documents give a droop at {corner}, which is not a corner of this record")

        lines += [
            "The dynamic model (`opal_pump/dynamics.py`) averages the loop over a pump period. VOUT sits on C_OUT and",
            "its ESR and is fed by the pump's mean current, N x D x ICTRL, where ICTRL is gm_vi x (VEA - vea_zero) with",
            "the feed-forward on. The V-I converter cannot subtract, so with LED_ON low ICTRL is the converter's share",
            "alone, gm_vi x (VEA - vea_zero) less the feed-forward current, and never below zero. The pump's output",
            "impedance caps the current at (2 VDD - VOUT) / R_out. The error amplifier is a transconductance with the",
            "model bench's DC gain and offset, clipped at its slew currents, driving RZ and CZ in series and CP at VEA.",
            "CZ is held no lower than the converter's zero, as the amplifier's floor holds it in RUN. The LED current",
            "and the feed-forward step with LED_ON. Heun's method runs at a fixed 20 ns step from the settled 0 mA",
            "state.",
            "",
            "The amplifier's figures come from `benches/dyn_ea.sp` (bench dyn_ea of benches/model_records.toml), which",
            "holds VEA with a source and reads its current: the slew currents with VOUT at 4.0 and 5.5 V, the",
            "transconductance at 10 Hz, and RZ, CZ and CP from the admittance at VEA at 0.1 Hz, 2 kHz and 20 MHz. CP",
            "includes the V-I converter's input. `benches/dyn_ff.sp` (bench dyn_ff) holds MT in phase 2 and reads",
            "ICTRL with LED_ON low and high, with VEA at 1.0 V. The remaining parameters are the model bench's. The",
            "block figures below come from the schematics (the bandgap core of dyn_ea from its extracted layout).",
            "",
            "| corner | gm_ea (uA/V) | slew, source / sink (uA) | RZ (Mohm) | CZ (pF) | CP (pF) | DC gain, deck / model bench | feed-forward ICTRL (uA) | feed-forward share of 20 mA (%) |",
            "|---|---|---|---|---|---|---|---|---|",
            *parameter_rows,
            "",
            f"Each run holds 0 mA for {REST * 1e6:.0f} us and then a {PULSE_WIDTH * 1e6:.0f} us LED pulse at 20 mA. "
            "VOUT before the pulse is its mean over the 20 us ahead of LED_ON, and the droop is that less the lowest",
            "VOUT during the pulse. The model's other parameters were measured at the corner's own supply, so across",
            "the supply only the pump's limit moves. The ripple is the model's `ripple_pp` at 20 mA, which does not",
            "depend on VDD, and the headroom is the pump's limit over the regulated VOUT at 20 mA.",
            "",
            "| corner | VDD (V) | VOUT before (V) | lowest VOUT (V) | droop (mV) | ripple, peak to peak (mV) | headroom at 20 mA (V) |",
            "|---|---|---|---|---|---|---|",
            *droop_rows,
            "",
            "The top bench's droop (`signoff run`, bench top) takes the lowest raw sample, so it also holds about half",
            "the ripple, which the averaged model leaves out. The comparable model figure adds half the model's ripple.",
            "The transistor figures are the top bench's as the README's and datasheet's Results give them: typical",
            "from the datasheet and the worst corner from the README. No other corner's droop is published there.",
            "",
            "| corner | model droop (mV) | model droop with half the ripple (mV) | transistors, top bench, schematic (mV) | transistors less model (mV) |",
            "|---|---|---|---|---|",
            *compare_rows,
            ""]
        if levels and "tt" in self.single and "tt" in transistors:
            model_zero = model.mean_vout(self.params["tt"], 0.0).vout
            model_loaded = model.mean_vout(self.params["tt"], ILED_TARGET).vout
            ripple = model.ripple_pp(self.params["tt"], ILED_TARGET)
            dip = model_loaded - self.single["tt"]["lowest"]
            transistor_dip = transistors["tt"] * 1e-3 - (levels[0] - levels[1])
            verb = "overstates" if dip + ripple / 2 > transistor_dip else "understates"
            lines += [
                f"At tt the transistors settle at {levels[0]:.3f} V at 0 mA and {levels[1]:.3f} V at 20 mA "
                "(datasheet), so the top bench's",
                f"droop holds a move of {(levels[0] - levels[1]) * 1e3:.0f} mV between the two levels and a dip of "
                f"{transistor_dip * 1e3:.0f} mV below the 20 mA level. The",
                f"model's mean VOUT moves {(model_zero - model_loaded) * 1e3:.1f} mV between the same loads "
                f"({model_zero:.3f} and {model_loaded:.3f} V), since nothing in it lifts",
                f"VOUT at light load, and it dips {dip * 1e3:.0f} mV below its 20 mA level "
                f"({(dip + ripple / 2) * 1e3:.0f} mV with half the ripple). So the model",
                f"misses the light-load level and {verb} the dip. It has not been tuned to the transistor figures.",
                ""]
        return lines

    # pulse train

    def train_section(self, plot):
        rows = []
        traces = {}
        for corner in CORNERS:
            for period in (TRAIN_PERIOD, STRESS_PERIOD):
                label = period_label(period)
                if corner not in self.params or corner not in self.loops:
                    rows.append(f"| {corner} | {label} | **failed**: no parameters | | | | | | |")
                    continue
                try:
                    trace, starts, figures = train(self.params[corner], self.loops[corner][0], period)
                    summary = train_summary(figures)
                except (RecordError, model.ModelError) as error:
                    self.fail(f"pulse train at {corner}, every {label}: {error}")
                    rows.append(f"| {corner} | {label} | **failed**: {error} | | | | | | |")
                    continue
                traces[corner, period] = (trace, starts, figures)
                rows.append(f"| {corner} | {label} | {summary['droop_first'] * 1e3:.2f} | "
                            f"{summary['droop_last'] * 1e3:.2f} | "
                            f"{summary['droop_min'] * 1e3:.2f} to {summary['droop_max'] * 1e3:.2f} | "
                            f"{summary['before_first']:.4f} | {summary['before_last']:.4f} | "
                            f"{summary['before_shift'] * 1e3:+.3f} | {summary['droop_shift'] * 1e3:+.3f} |")
        lines = [
            "## LED pulse train",
            "",
            f"A train of {TRAIN_PULSES} LED pulses of {PULSE_WIDTH * 1e6:.0f} us at 20 mA, one every "
            f"{TRAIN_PERIOD * 1e3:.0f} ms, runs on the dynamic model at each corner's",
            "parameters, from the settled 0 mA state. We chose 1 ms because it is the shortest period of a heart-rate",
            "sensor sampling at up to 1 kHz, so it leaves the loop the least time to recover between pulses. A second",
            f"train every {STRESS_PERIOD * 1e6:.0f} us, faster than a heart-rate sensor needs, shows how the pulses "
            "interact once the",
            "loop has no time to settle. The droop and the VOUT before each pulse are measured as in the single pulse.",
            "",
            "| corner | period | droop, first pulse (mV) | droop, last pulse (mV) | droop, range (mV) | VOUT before the first (V) | VOUT before the last (V) | VOUT before, last less first (mV) | droop, last less first (mV) |",
            "|---|---|---|---|---|---|---|---|---|",
            *rows,
            ""]
        for period, name in ((TRAIN_PERIOD, "record"), (STRESS_PERIOD, "stress")):
            found = [train_summary(figures) for (_, every), (_, _, figures) in traces.items() if every == period]
            if not found:
                continue
            before = max(abs(summary["before_shift"]) for summary in found)
            droop = max(abs(summary["droop_shift"]) for summary in found)
            spread = max(summary["droop_spread"] for summary in found)
            settled = max(summary["settled_pulse"] for summary in found)
            lines += [f"Every {period_label(period)}, VOUT before the last pulse lies {before * 1e3:.3f} mV at most "
                      f"from where the first pulse found it, and the last droop differs from the first by "
                      f"{droop * 1e3:.3f} mV at most ({spread * 1e3:.3f} mV over the whole train). From pulse "
                      f"{settled} on, VOUT ahead of every pulse stays within {TRAIN_SETTLED * 1e3:g} mV of its "
                      "level before the last.", ""]
        plotted = {corner: entry for (corner, period), entry in traces.items() if period == TRAIN_PERIOD}
        if TRAIN_CORNER_PLOTTED in plotted and plot:
            stress = {corner: entry for (corner, period), entry in traces.items() if period == STRESS_PERIOD}
            self.plot_train(plotted, stress, plot)
            lines += [f"![LED pulse train on the model](plots/{Path(plot).name})",
                      "",
                      f"The plot is the model at {TRAIN_CORNER_PLOTTED} (`make model-records`): VOUT around the first "
                      "and the last pulse of the 1 ms train, then the droop and the VOUT ahead of each pulse at every "
                      f"corner, solid every 1 ms and dashed every {STRESS_PERIOD * 1e6:.0f} us.", ""]
        return lines

    def plot_train(self, traces, stress, path):
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4), dpi=90)
        trace, starts, _ = traces[TRAIN_CORNER_PLOTTED]
        for index, style in ((0, "-"), (len(starts) - 1, "--")):
            window = (trace.time >= starts[index] - 30e-6) & (trace.time <= starts[index] + 250e-6)
            axes[0].plot((trace.time[window] - starts[index]) * 1e6, trace.vout[window], style,
                         label=f"pulse {index + 1}")
        axes[0].set_xlabel(f"time from LED_ON (us), {TRAIN_CORNER_PLOTTED}")
        axes[0].set_ylabel("VOUT (V)")
        axes[0].legend(fontsize=8)
        for index, (corner, (_, _, figures)) in enumerate(traces.items()):
            number = np.arange(1, len(figures["droop"]) + 1)
            colour = f"C{index}"
            axes[1].plot(number, figures["droop"] * 1e3, color=colour, label=corner)
            axes[2].plot(number, figures["before"], color=colour, label=corner)
            if corner in stress:
                faster = stress[corner][2]
                axes[1].plot(number, faster["droop"] * 1e3, "--", color=colour)
                axes[2].plot(number, faster["before"], "--", color=colour)
        axes[1].set_ylabel("droop (mV)")
        axes[2].set_ylabel("VOUT before (V)")
        axes[2].set_xlabel("pulse")
        axes[1].legend(fontsize=8, ncol=4)
        for axis in axes:
            axis.grid(alpha=0.3)
        figure.suptitle("opal-pump behavioural model: 100 LED pulses of 60 us at 20 mA", fontsize=10)
        figure.tight_layout()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
        plt.close(figure)


def write(records, output, plot=None, readme="README.md", datasheet="doc/datasheet.md"):
    """Run the model records from the runs under `records` and write the document. Returns the failures."""
    record = Record(records)
    for corner in CORNERS:
        record.load_corner(corner)

    transistors = {}
    for source, path in ((typical_droop, datasheet), (worst_droop, readme)):
        try:
            transistors |= source(Path(path).read_text())
        except (OSError, RecordError) as error:
            record.fail(f"transistor droop: {error}")
    try:
        levels = transistor_levels(Path(datasheet).read_text())
    except (OSError, RecordError) as error:
        record.fail(f"transistor levels: {error}")
        levels = None

    agreement = record.agreement_rows()
    trim_lines = record.trim_section()
    droop_lines = record.droop_section(transistors, levels)
    train_lines = record.train_section(plot)

    complaints = []
    for name in ("model", "model_trim", "model_blocks"):
        complaints += [f"{name}: {line}" for line in signoff_complaints(Path(records) / f"{name}.log")]
    # the last signoff log is written as its simulations end
    started = Path(records) / "model_started"
    logs = [Path(records) / f"{name}.log" for name in ("model", "model_trim", "model_blocks")]
    wall = ""
    if started.is_file() and all(log.is_file() for log in logs):
        try:
            minutes = (max(log.stat().st_mtime for log in logs) - float(started.read_text())) / 60
            wall = f" The simulations took {minutes:.0f} minutes of wall time."
        except ValueError:
            record.fail(f"{started} holds no time")

    text = [
        "# Records on the behavioural model",
        "",
        "The behavioural model of opal-pump (`opal_pump/model.py`) gives the mean VOUT from the loop and the",
        "current-mode pump, the pump's output impedance, the ripple and the trim residue. These records run it where a",
        "transistor run would be too long for CI. Its parameters at each corner come from the block runs of the model",
        "bench, which simulate the schematics with the bandgap core from its extracted layout. The dynamic model adds",
        "the error amplifier's transconductance, slew currents and type II network, and the LED feed-forward current,",
        "from two block decks of its own at the same corner. The yields, droops, ripple and pulse",
        "trains below come from the model. The fitted spreads, the block parameters and the transistor columns come",
        "from the schematics, with the bandgap core from its extracted layout, and say so.",
        "",
        "The record is written by `make model-records`, which ran these commands, two simulations at a time, and then",
        f"`python3 -m opal_pump.model_records build/records doc/model_records.md`.{wall}",
        "",
        *[f"    {command}" for command in MAKE_COMMANDS],
        "",
        "## Model against the transistors",
        "",
        "The model bench compares the model's mean VOUT at 20 mA with a trimmed run of the macro held in RUN, 40 us",
        "from the model's operating point, on the schematics (extracted bandgap core) at the same corner. The",
        "specification allows 25 mV.",
        "",
        "| corner | model (V) | transistors, schematic (V) | gap (mV) | status |",
        "|---|---|---|---|---|",
        *agreement,
        "",
        *trim_lines,
        *droop_lines,
        *train_lines,
        "## Failures",
        "",
    ]
    if record.failures or complaints:
        text += ["Each line below is a run or a figure that failed. Nothing that depends on it is given above.", ""]
        text += [f"- {line}" for line in record.failures + complaints]
    else:
        text += ["Every run and every figure of this record was made."]
    text.append("")
    Path(output).write_text("\n".join(text))
    return record.failures + complaints


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m opal_pump.model_records RECORDS_FOLDER OUTPUT.md")
    output = Path(argv[1])
    failures = write(argv[0], output, plot=output.parent / "plots" / "model_pulse_train.png")
    print(f"wrote {output}")
    for line in failures:
        print(f"failed: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
