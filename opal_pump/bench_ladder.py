"""TRIM_LED ladder: the LED current at every code at the trim conditions, and the trim residue
that the model draws from it."""

import sys

from . import model
from .dc_bench import DcBench, corner


def main():
    currents = DcBench(corner()).led_ladder()
    for code, current in enumerate(currents):
        print(f"* TRIM_LED {code:2d}: {current * 1e3:.4f} mA")
    print(f"iled_trim_residue_model_pct = {model.led_trim_residue(currents) * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"ladder bench failed: {error}", file=sys.stderr)
        sys.exit(1)
