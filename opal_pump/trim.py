"""Production trim of opal-pump: TRIM_REF from the VREF pin, then TRIM_LED from the LED current.

Both are read at 27 C and 3.3 V. A code is first predicted from a reading at mid code and
the designed step, then the neighbours are read until the error stops falling. A best code
at either end of its range means the range does not cover the part, and is a failure.
"""

import math
from dataclasses import dataclass

CODES = 16
MID_CODE = 8
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
ILED_TARGET = 20e-3


class RangeError(RuntimeError):
    pass


@dataclass
class TrimDesign:
    vref_target: float      # VREF that puts VOUT at 4.75 V through the divider
    vref_step: float        # VREF change for one TRIM_REF step, V (sign: higher code)
    led_ratio: float        # ILED ratio for one TRIM_LED step (above 1 when ILED rises with code)


def pick_code(read, target, first_guess):
    """Hill-climb from a predicted code to the one whose reading is closest to target."""
    cache = {}

    def error(code):
        if code not in cache:
            cache[code] = read(code)
        return abs(cache[code] - target)

    code = min(max(first_guess, 0), CODES - 1)
    while True:
        neighbours = [step for step in (code - 1, code + 1) if 0 <= step < CODES]
        best = min(neighbours, key=error)
        if error(best) < error(code):
            code = best
        else:
            break
    if code in (0, CODES - 1):
        raise RangeError(f"best code {code} is at an end of the range (reading {cache[code]:.6g} for target {target:.6g})")
    return code, cache[code], dict(sorted(cache.items()))


def predict_linear(reading, target, step):
    return MID_CODE + round((target - reading) / step)


def predict_geometric(reading, target, ratio):
    if reading <= 0:
        raise RangeError("the LED current at mid code is not positive")
    return MID_CODE + round(math.log(target / reading) / math.log(ratio))


def trim(read_vref, read_iled, design):
    """Run the procedure. read_vref(code) and read_iled(ref_code, led_code) read the part."""
    vref_mid = read_vref(MID_CODE)
    ref_code, vref, ref_readings = pick_code(read_vref, design.vref_target,
                                             predict_linear(vref_mid, design.vref_target, design.vref_step))
    iled_mid = read_iled(ref_code, MID_CODE)
    led_code, iled, led_readings = pick_code(lambda code: read_iled(ref_code, code), ILED_TARGET,
                                             predict_geometric(iled_mid, ILED_TARGET, design.led_ratio))
    return {"ref_code": ref_code, "vref": vref, "led_code": led_code, "iled": iled, "vref_mid": vref_mid,
            "ref_readings": ref_readings, "led_readings": led_readings}
