import pytest

from opal_pump import crossings

CONFIG = {
    "corner": [{"name": "cold", "process": "ss", "vdd": 3.0, "temp": -20},
               {"name": "hot", "process": "ff", "vdd": 3.0, "temp": 85, "res": "low"}],
    "spec": [{"name": "pm", "figure": "bg_loop.pm_deg", "min": 45, "unit": "deg"},
             {"name": "window", "figure": "cmp_check.pg_rise_v", "min": 4.6, "max": 4.7, "unit": "V"}],
}


def test_verdicts_on_both_sides_of_a_limit():
    spec = CONFIG["spec"][1]
    assert crossings.verdict(spec, 4.65) == "met"
    assert crossings.verdict(spec, 4.75) == "missed"
    assert crossings.verdict(spec, 4.55) == "missed"
    assert crossings.verdict(CONFIG["spec"][0], 44.9) == "missed"
    assert crossings.verdict(CONFIG["spec"][0], None).startswith("no figure")


def test_rows_mark_a_missing_crossing_as_failed():
    values = [{"row": "pm", "where": "cold", "value": "61.2"}, {"row": "pm", "where": "hot", "value": "40"},
              {"row": "window", "where": "cold", "value": "4.65"}]
    table = {(row[1], row[2]): row[-1] for row in crossings.rows(CONFIG, values)}
    assert table == {("bg_loop", "cold"): "met", ("bg_loop", "hot"): "missed",
                     ("cmp_check", "cold"): "met", ("cmp_check", "hot"): "no figure: the run failed"}


def test_record_without_values_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 3.0\ntemp = -20\n')
    with pytest.raises(SystemExit):
        crossings.record(config, tmp_path, tmp_path / "out.md")
