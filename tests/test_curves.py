import json

import numpy as np
import pytest

from opal_pump import curves, model, plot_curves
from opal_pump.measure import MeasureError

PARAMETERS = dict(vdd=3.3, vref=1.2, vref_step=0.0073, divider=4.0, i_divider=0.2e-3, offset=1e-3, gain=100.0,
                  vea_max=2.5, gm_vi=0.5e-3, vea_zero=0.8, ratio=200.0, duty=0.5, r_phase1=2.0, r_phase2=3.0,
                  vref_noise=100e-6)
LEVELS = [4.81, 4.79, 4.78, 4.765, 4.75, 4.73]


# Readers

def test_figures_are_read_and_a_garbled_value_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ref_code = 8\neff_pct = 69.5\n* a comment = 3\n")
    assert curves.read_figures(log) == {"ref_code": 8.0, "eff_pct": 69.5}
    log.write_text("eff_pct = 69.5%\n")
    with pytest.raises(curves.CurveError):
        curves.read_figures(log)
    with pytest.raises(curves.CurveError):
        curves.read_figures(tmp_path / "none.log")
    with pytest.raises(curves.CurveError):
        curves.figure({"eff_pct": 69.5}, "iled_ma")
    with pytest.raises(curves.CurveError):
        curves.figure({"eff_pct": float("nan")}, "eff_pct")


def test_model_parameters_come_back_from_the_printed_lines(tmp_path):
    printed = model.Parameters(**PARAMETERS)
    log = tmp_path / "command.log"
    log.write_text("".join(f"param_{name} = {value:.6g}\n" for name, value in vars(printed).items()) + "vout_model_v = 4.7\n")
    parameters = curves.model_parameters(curves.read_figures(log))
    assert parameters == printed
    assert model.mean_vout(parameters, 20e-3).vout == pytest.approx(model.mean_vout(printed, 20e-3).vout)

    found = curves.read_figures(log)
    del found["param_duty"]
    with pytest.raises(curves.CurveError, match="duty"):
        curves.model_parameters(found)
    with pytest.raises(curves.CurveError):
        curves.model_parameters({"vout_model_v": 4.7})


def bode_text(crossover=80e3, phase=-110.0):
    frequency = np.logspace(0, 8, 321)
    rows = [f" {f:.8e} {20 * np.log10(crossover / f):.8e} {phase:.8e}" for f in frequency]
    return " frequency       gdb             gph            \n" + "\n".join(rows) + "\n"


def test_bode_file_is_read_and_garbled_files_fail(tmp_path):
    path = tmp_path / "curve_loop_0ma.txt"
    path.write_text(bode_text())
    frequency, gain, phase = curves.read_bode(path)
    assert len(frequency) == 321
    assert np.interp(np.log10(80e3), np.log10(frequency), gain) == pytest.approx(0.0, abs=1e-6)
    assert plot_curves.phase_at(frequency, phase, 80e3) == pytest.approx(-110.0)

    path.write_text(bode_text().replace("gph", "vph"))
    with pytest.raises(curves.CurveError):
        curves.read_bode(path)
    lines = bode_text().split("\n")
    path.write_text("\n".join([lines[0], lines[2], lines[1], *lines[3:]]))
    with pytest.raises(curves.CurveError):
        curves.read_bode(path)
    path.write_text(bode_text().replace("e+03 ", "e+03x ", 1))
    with pytest.raises(curves.CurveError):
        curves.read_bode(path)
    with pytest.raises(curves.CurveError):
        curves.read_bode(tmp_path / "none.txt")


def test_phase_is_read_on_a_log_axis():
    frequency = np.array([1e3, 1e5])
    # halfway in decades, not in hertz
    assert plot_curves.phase_at(frequency, np.array([-90.0, -130.0]), 1e4) == pytest.approx(-110.0)
    with pytest.raises(curves.CurveError):
        plot_curves.phase_at(frequency, np.array([-90.0, -130.0]), 2e5)


def test_loop_copy_writes_the_bode_data_once_per_load():
    where = {"header": "/x/header.spice", "netlist": __file__}
    lines = curves.loop_deck(where, {"0ma": (0.75, 8e-3), "20ma": (1.1, 50e-3)}).splitlines()
    assert lines[0].startswith("opal-pump regulation loop margin")
    assert sum(line.startswith("wrdata curve_loop_{$load}.txt gdb gph") for line in lines) == 1
    assert lines[lines.index("wrdata curve_loop_{$load}.txt gdb gph") - 1].startswith("let gph =")
    control = lines.index(".control")
    assert "set vea_seed_0ma = 0.750000" in lines[control:control + 6]
    assert "set vea_seed_20ma = 1.100000" in lines[control:control + 6]
    assert not any("$ROOT" in line for line in lines)


# Stepped load

def stepped(creep_step=2, creep=2e-3):
    time = np.arange(0, curves.T_END + 1e-9, 10e-9)
    starts = [0.0] + [curves.T_LOAD + index * curves.HOLD for index in range(curves.UNITS)]
    index = np.searchsorted(starts, time, side="right") - 1
    vout = np.array(LEVELS)[index] + 5e-3 * np.sin(2 * np.pi * 1e6 * time)
    # one step creeps up linearly over its reading window
    end = curves.step_ends()[creep_step]
    vout += np.where((time > end - curves.WINDOW) & (time < starts[creep_step + 1]),
                     creep * np.clip((time - (end - curves.WINDOW)) / curves.WINDOW, 0, 1), 0)
    iload = index * 5e-3
    vea = 0.7 + 0.05 * index
    return time, vout, iload, vea


def test_step_means_follow_each_step_in_order():
    steps = curves.step_means(*stepped(), curves.step_ends())
    assert [step["iload_ma"] for step in steps] == pytest.approx([0, 5, 10, 15, 20, 25], abs=1e-6)
    expected = list(LEVELS)
    expected[2] += 1e-3
    assert [step["vout_v"] for step in steps] == pytest.approx(expected, abs=2e-4)
    assert [step["vea_v"] for step in steps] == pytest.approx([0.7, 0.75, 0.8, 0.85, 0.9, 0.95])
    assert steps[2]["drift_mv"] == pytest.approx(1.8, abs=0.15)
    assert all(abs(step["drift_mv"]) < 0.05 for index, step in enumerate(steps) if index != 2)
    falling = curves.step_means(*stepped(creep=-2e-3), curves.step_ends())
    assert falling[2]["drift_mv"] == pytest.approx(-1.8, abs=0.15)


def test_step_windows_outside_the_run_fail():
    time, vout, iload, vea = stepped()
    with pytest.raises(MeasureError):
        curves.step_means(time, vout, iload, vea, [curves.T_END + 5e-6])
    with pytest.raises(MeasureError):
        curves.step_means(time, vout, iload[:-1], vea, curves.step_ends())


# Record

def make_run(folder, log, extracted=True):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd /work/main && python3 -m bench\n")
    (folder / "command.log").write_text(log)
    core = "* opal_bandgap_core, extracted by Magic\n" if extracted else "* opal_bandgap_core\n"
    (folder / "cells.spice").write_text("* The cells of bench x\n" + core)


def top_log(eff, iled=19.9):
    return (f"iled_ma = {iled}\nvout_0ma_v = 4.813\nvout_20ma_v = 4.742\nvea_0ma_v = 0.75\nvea_20ma_v = 1.1\n"
            f"pm_ring_20ma_deg = 70.1\npm_ring_0ma_deg = 76.3\npm_ac_0ma_deg = 76.8\npm_ac_20ma_deg = 65.6\n"
            f"eff_pct = {eff}\n")


def records(tmp_path):
    root = tmp_path / "records"
    top = root / "top/spec/top/tt"
    make_run(top, top_log(69.5))
    time = np.arange(0, 230e-6, 20e-9)
    np.savez_compressed(top / "top_plot.npz", time=time, **{"v(vout)": 4.8 - 0.07 * (time > 120e-6)})

    loop = root / "loop/spec/curve_loop/tt"
    make_run(loop, "pm_0ma_deg = 70\nfc_0ma_khz = 27\npm_20ma_deg = 60\nfc_20ma_khz = 81\n")
    (loop / "curve_loop_0ma.txt").write_text(bode_text(27e3, -110.0))
    (loop / "curve_loop_20ma.txt").write_text(bode_text(81e3, -120.0))

    printed = "".join(f"param_{name} = {value}\n" for name, value in PARAMETERS.items())
    make_run(root / "model/spec/model/tt", printed + "iled_macro_ma = 19.9\nvout_macro_v = 4.74\n")

    load = root / "load/spec/curve_load/tt"
    make_run(load, "vout_step0_v = 4.81\n")
    steps = [{"iload_ma": 5.0 * index, "vout_v": level, "vea_v": 0.8, "drift_mv": 0.1} for index, level in enumerate(LEVELS)]
    (load / "curve_load.json").write_text(json.dumps({"corner": "tt", "steps": steps}))
    grid = np.arange(0, curves.T_END, 100e-9)
    np.savez_compressed(load / "curve_load.npz", time=grid, vout_mean=np.full_like(grid, 4.78))

    for name, shift in (("tt", 0.0), ("slow_cold", -0.3), ("fast_hot", 0.4)):
        folder = root / "trim/spec/curve_trim" / name
        make_run(folder, "ref_code = 8\nled_code = 8\n")
        result = {"corner": name, "vdd": 3.3, "ref_code": 8, "led_code": 9, "temp": [-20.0, 27.0, 85.0],
                  "untrimmed_ma": [19.5 + shift, 19.8 + shift, 20.1 + shift], "trimmed_ma": [19.9, 20.0, 20.1]}
        (folder / "curve_trim.json").write_text(json.dumps(result))

    make_run(root / "supply_low/spec/top/tt_vdd_3.0", top_log(75.2))
    make_run(root / "supply_high/spec/top/tt_vdd_3.6", top_log(63.1))
    (root / "started").write_text("0\n")
    return root


def test_record_writes_every_plot_and_table(tmp_path):
    root = records(tmp_path)
    doc = tmp_path / "doc" / "curves.md"
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    assert plot_curves.write(root, doc)
    for name, _, _, _ in plot_curves.PLOTS_MADE:
        size = (tmp_path / "doc" / "plots" / name).stat().st_size
        assert 5_000 < size < 150_000
    text = doc.read_text()
    assert "| 20 mA | 70.1 deg | 65.6 | 81.0 |" in text
    assert "| 3.0 | 75.2 | 19.90 |" in text and "| 3.6 | 63.1 | 19.90 |" in text
    # the model at 0 mA: 4 x 1.201 - 0.2 mA / (100 x 0.5 mA/V x 200 x 0.5 / 4) = 4.80384 V
    assert "| stepped load | 0.00 | 4.8100 | 4.8038 | -6.2 | +0.10 |" in text
    assert "| ff, res/cap low, 3.6 V | 8/9 | 19.90 to 20.50 | 19.90 to 20.10 |" in text
    assert "failed" not in text
    assert plot_curves.EXTRACTED in text


def test_a_failed_run_is_listed_and_its_plot_fails(tmp_path):
    root = records(tmp_path)
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    stale = tmp_path / "doc" / "plots" / "curve_efficiency_vdd_tt.png"
    stale.write_bytes(b"old")
    (root / "supply_high/spec/top/tt_vdd_3.6/command.log").write_text("top bench failed: ngspice exited 1\n")
    doc = tmp_path / "doc" / "curves.md"
    assert not plot_curves.write(root, doc)
    assert not stale.exists()
    text = doc.read_text()
    assert "| top at 3.6 V | signoff/opal_pump.toml | top | tt (--at vdd=3.6) |" in text
    assert "failed runs: top at 3.6 V" in text
    assert "the top run at 3.6 V has no eff_pct" in text
    assert "![Efficiency against supply]" not in text


def test_a_wrong_bode_column_fails_its_plot(tmp_path):
    root = records(tmp_path)
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    (root / "loop/spec/curve_loop/tt/curve_loop_20ma.txt").write_text(bode_text(81e3, -100.0))
    assert not plot_curves.write(root, tmp_path / "doc" / "curves.md")
    assert "deck printed 60.0 deg" in (tmp_path / "doc" / "curves.md").read_text()


def test_netlist_source(tmp_path):
    make_run(tmp_path / "a", "", extracted=True)
    make_run(tmp_path / "b", "", extracted=False)
    assert plot_curves.netlist_source(tmp_path / "a") == plot_curves.EXTRACTED
    assert plot_curves.netlist_source(tmp_path / "b") == "schematic"
    with pytest.raises(curves.CurveError):
        plot_curves.netlist_source(tmp_path / "c")


def test_a_step_with_no_ringing_is_a_floor_of_the_margin():
    assert plot_curves.ring_text(71.9, True) == "71.9 deg or more (no ringing)"
    assert plot_curves.ring_text(70.1, False) == "70.1 deg"
    assert plot_curves.ring_reading({"pm_ring_min_0ma_deg": 71.9}, "0ma") == (71.9, True)
    assert plot_curves.ring_reading({"pm_ring_20ma_deg": 66.0}, "20ma") == (66.0, False)
    with pytest.raises(curves.CurveError):
        plot_curves.ring_reading({}, "0ma")
