"""Record of the crossing runs (make crossings): block, bench, crossing, figure and verdict."""

import csv
import sys
import tomllib
from pathlib import Path

BLOCKS = {"bg_loop": "opal_bandgap", "bg_start": "opal_bandgap", "vref_loop": "opal_bandgap (VREF buffer)",
          "ea_check": "opal_error_amp", "cmp_check": "opal_comparator", "sink_loop": "opal_led_sink",
          "ls_check": "opal_level_shift", "trim": "opal_bandgap, opal_led_sink (DC trim bench)",
          "pump_check": "opal_pump_stage, opal_gate_drive"}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) + (f" {spec['unit']}" if "unit" in spec else "")


def verdict(spec, value):
    if value is None:
        return "no figure: the run failed"
    inside = spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf"))
    return "met" if inside else "missed"


def rows(config, values):
    """One row per spec row and crossing; a crossing with no value for a row is a failed run."""
    corners = [corner["name"] for corner in config["corner"]]
    found = {(row["row"], row["where"]): float(row["value"]) for row in values}
    for spec in config["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        for corner in corners:
            value = found.get((spec["name"], corner))
            yield (BLOCKS.get(bench, bench), bench, corner, figure, limit_text(spec),
                   "" if value is None else f"{value:.4g}", verdict(spec, value))


def record(config_path, run, output):
    config = tomllib.loads(Path(config_path).read_text())
    values_path = Path(run) / "spec" / "values.csv"
    if not values_path.exists():
        raise SystemExit(f"no values from the crossing runs in {values_path}")
    with values_path.open() as handle:
        values = list(csv.DictReader(handle))
    table = list(rows(config, values))
    crossings = "\n".join(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
                          f"{corner.get('res', 'typical')} |" for corner in config["corner"])
    misses = [row for row in table if row[-1] != "met"]
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the crossings of the specification's ranges that the four",
        "sign-off corners do not combine, on the schematics with the bandgap core extracted. The runs are made by",
        "`make crossings` (configuration benches/crossings.toml) and this file is written from their figures.",
        "",
        "| crossing | devices | VDD | temperature | resistors and capacitors |",
        "|---|---|---|---|---|",
        crossings,
        "",
        "| block | bench | crossing | figure | limit | value | verdict |",
        "|---|---|---|---|---|---|---|",
        *[f"| {' | '.join(row)} |" for row in table],
        "",
        f"{len(table) - len(misses)} of {len(table)} figures met their limit."
        + ("" if not misses else " Each miss is listed in signoff/pending until it is mended."),
        ""]
    Path(output).write_text("\n".join(lines))
    return misses


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m opal_pump.crossings CONFIG RUN_FOLDER OUTPUT")
    record(*sys.argv[1:])
