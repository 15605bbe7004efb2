"""Trim bench: production trim at 27 C and 3.3 V, then the LED current at the corner over
VOUT 4.6075 / 4.8925 V and LED 3.1 / 4.0 V, the untrimmed current and the droop bottom."""

import sys

from .dc_bench import DcBench, corner
from .trim import ILED_TARGET, MID_CODE


def print_ops(methods):
    """How the operating points were reached. A fallback has already failed the run."""
    print(f"op_count = {sum(methods.values())}")
    print(f"op_stepped = {methods['gmin'] + methods['source']}")
    print(f"op_fallbacks = {methods['transient']}", flush=True)


def main(bench):
    where = bench.where
    codes = bench.trim()
    print(f"ref_code = {codes['ref_code']}")
    print(f"led_code = {codes['led_code']}")
    print(f"vref_trimmed_v = {codes['vref']:.6f}")
    print(f"iled_trim_ma = {codes['iled'] * 1e3:.5f}")
    print(f"vref_untrimmed_v = {codes['vref_mid']:.6f}")

    bench.conditions(where["temp"], where["vdd"])
    untrimmed = bench.read(MID_CODE, MID_CODE)["iled"]
    print(f"iled_untrimmed_ma = {untrimmed * 1e3:.5f}")

    worst = 0.0
    for vout in (4.6075, 4.8925):
        for vled in (3.1, 4.0):
            iled = bench.read(codes["ref_code"], codes["led_code"], vout, vled)["iled"]
            print(f"iled_{vout * 1e4:.0f}_{vled * 10:.0f}_ma = {iled * 1e3:.5f}")
            worst = max(worst, abs(iled - ILED_TARGET) / ILED_TARGET * 100)
    print(f"iled_err_pct = {worst:.4f}")
    droop = bench.read(codes["ref_code"], codes["led_code"], 4.4575, 4.0)["iled"]
    print(f"iled_droop_bottom_ma = {droop * 1e3:.5f}")


if __name__ == "__main__":
    bench = None
    try:
        bench = DcBench(corner())
        main(bench)
    except Exception as error:
        if bench is not None:
            print_ops(bench.session.methods)
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_ops(bench.session.methods)
