import math
from types import SimpleNamespace

import numpy as np
import pytest

from opal_pump import bench_top
from opal_pump.ngspice import SimulationError


def fixed_ring(*_):
    return SimpleNamespace(bound=False, margin_deg=65.0, zeta=0.7, ring_hz=60e3, drop_v=-0.01)


@pytest.fixture(autouse=True)
def ring(monkeypatch):
    monkeypatch.setattr(bench_top, "ring_margin", fixed_ring)


def synthetic(iled_final=19.0e-3, droop=0.06, vea_steps=(0.05, 0.02)):
    """VOUT ramps to 4.78 V, droops on the LED pulse to 4.74 V, steps 5 mV down on the 20 mA load
    step, returns to 4.78 V with the LED off and 2 mV down on the 0 mA step; VEA moves by
    vea_steps (20 mA, 0 mA) on the two loop-only steps."""
    time = np.arange(0, bench_top.T_END + 1e-9, 20e-9)
    vout = np.clip((time - 20e-6) / 30e-6, 0, 1) * 4.78
    on = (time >= bench_top.T_LED_ON) & (time < bench_top.T_LED_OFF)
    after_on = time - bench_top.T_LED_ON
    vout = np.where(on, 4.74 - droop * np.exp(-np.maximum(after_on, 0) / 1e-6), vout)
    step20 = (time >= bench_top.T_STEP20) & (time < bench_top.T_LED_OFF)
    step0 = time >= bench_top.T_STEP0
    vout = np.where(step20, vout - 0.005, vout)
    vout = np.where(step0, vout - 0.002, vout)
    iled = np.where(on, iled_final * (1 - np.exp(-np.maximum(after_on, 0) / 0.2e-6)), 0.0)
    vea = np.where(on, 0.9, 0.7)
    vea = np.where(step20, 0.9 + vea_steps[0], vea)
    vea = np.where(step0, 0.7 + vea_steps[1], vea)
    vectors = {
        "time": time, "v(vout)": vout, "i(vled_drop)": iled,
        "i(vdd_source)": -np.where(on, 2 * iled_final + 0.6e-3, 0.6e-3), "v(vdd)": np.full_like(time, 3.3),
        "v(en)": np.where(time >= bench_top.T_EN, 1.8, 0.0), "v(led_on)": np.where(on, 1.8, 0.0),
        "v(a)": vout, "v(b)": np.full_like(time, 3.3), "v(c)": np.where(time > 60e-6, -0.12, 0.0),
        "v(xdut.vea)": vea, "v(cfp)": np.full_like(time, 6.5),
        **{f"v({name})": np.zeros_like(time) for name in bench_top.STATES},
    }
    devices = [("xdut.xm1", "p", "a", "0", "b", "b"), ("xdut.xm2", "n", "b", "0", "c", "0")]
    return vectors, devices


def test_known_figures():
    out, worst, rings = bench_top.figures(*synthetic())
    assert out["iled_err_pct"] == pytest.approx(5.0, rel=1e-3)
    assert out["iq_ma"] == pytest.approx(0.6, rel=1e-3)
    # from the 4.78 V of the 0 mA window down to 4.74 - 0.06 V
    assert out["droop_mv"] == pytest.approx(40 + 60, rel=0.02)
    assert out["t_recover_us"] == pytest.approx(0.0, abs=1e-3)
    # VOUT crosses 4.6075 V on its ramp at 20 + 30 * 4.6075 / 4.78 us, 12 us after enable
    assert out["t_inband_us"] == pytest.approx(20 + 30 * 4.6075 / 4.78 - 12, abs=0.05)
    assert out["iled_rise_us"] == pytest.approx(0.2e-6 * math.log(9) * 1e6, rel=0.02)
    assert out["eff_pct"] == pytest.approx(4.74 * 19.0 / (3.3 * (2 * 19.0 + 0.6)) * 100, rel=0.01)
    assert out["vea_0ma_v"] == pytest.approx(0.7, abs=1e-6)
    assert out["vea_20ma_v"] == pytest.approx(0.9, abs=1e-6)
    assert out["pm_ring_20ma_deg"] == 65.0 and rings["0ma"].margin_deg == 65.0
    assert worst["vds"][0] == pytest.approx(3.3 + 0.12, rel=1e-3)
    assert out["body_fwd_max_v"] == pytest.approx(4.78 - 3.3, rel=1e-3)
    assert out["nmos_fwd_max_v"] == pytest.approx(0.12, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_pump_gain_of_each_step(first, second):
    out, _, _ = bench_top.figures(*synthetic(vea_steps=(first, second)))
    assert out["gsw_20ma_ma_per_v"] == pytest.approx(2.0 / first, rel=1e-3)
    assert out["gsw_0ma_ma_per_v"] == pytest.approx(0.5 / second, rel=1e-3)


def test_pump_gain_counts_the_output_capacitor():
    vectors, devices = synthetic()
    time = vectors["time"]
    # VOUT still rising 100 V/s after the 20 mA step: the capacitor takes 47 uA more than the load
    after = (time >= bench_top.T_STEP20) & (time < bench_top.T_LED_OFF)
    vectors["v(vout)"] = vectors["v(vout)"] + np.where(after, 100.0 * (time - bench_top.T_STEP20), 0)
    out, _, _ = bench_top.figures(vectors, devices)
    assert out["gsw_20ma_ma_per_v"] == pytest.approx((2.0 + 470e-9 * 100 * 1e3) / 0.05, rel=2e-3)


def test_pump_gain_needs_vea_to_rise(capsys):
    out, _, rings = bench_top.figures(*synthetic(vea_steps=(-0.01, 0.02)))
    # the 20 mA step's figures are left out, the 0 mA step's and the transient's stand
    assert "gsw_20ma_ma_per_v" not in out and "20ma" not in rings
    assert out["gsw_0ma_ma_per_v"] == pytest.approx(25.0, rel=1e-3) and "droop_mv" in out
    assert "the loop-only step at 20ma gave no margin" in capsys.readouterr().out


def test_seeds_and_drift():
    vectors, devices = synthetic()
    time = vectors["time"]
    zero, loaded = bench_top.windows()
    # VOUT creeps up 2 mV through the 0 mA window and down 5 mV through the 20 mA one
    creep = np.where((time >= zero[0]) & (time < zero[1] + 1e-6), 2e-3 * (time - zero[0]) / (zero[1] - zero[0]), 0)
    creep -= np.where((time >= loaded[0]) & (time < loaded[1] + 1e-6), 5e-3 * (time - loaded[0]) / (loaded[1] - loaded[0]), 0)
    vectors["v(vout)"] = vectors["v(vout)"] + creep
    out, _, _ = bench_top.figures(vectors, devices)
    assert out["drift_0ma_mv"] == pytest.approx(2.0 * (1 - 1e-6 / (zero[1] - zero[0])), abs=0.15)
    assert out["drift_20ma_mv"] == pytest.approx(-5.0 * (1 - 1e-6 / (loaded[1] - loaded[0])), abs=0.3)


def test_vout_out_of_band_at_the_end_reads_the_whole_window():
    vectors, devices = synthetic()
    time = vectors["time"]
    # VOUT climbs out of the band through the pulse and stays there
    rising = (time >= bench_top.T_LED_ON) & (time < bench_top.T_LED_OFF)
    vectors["v(vout)"] = np.where(rising, 4.74 + 0.2 * (time - bench_top.T_LED_ON) / 20e-6, vectors["v(vout)"])
    out, _, _ = bench_top.figures(vectors, devices)
    assert out["t_recover_us"] == pytest.approx((bench_top.T_STEP20 - bench_top.T_LED_ON) * 1e6, rel=1e-3)


def test_deep_droop_counts_recovery():
    out, _, _ = bench_top.figures(*synthetic(droop=0.3))
    # 4.74 - 0.3 exp(-t/1u) reaches 4.6075 V at ln(0.3 / 0.1325) us
    # the command is read half a sample ahead of the step, 10 ns
    assert out["t_recover_us"] == pytest.approx(math.log(0.3 / 0.1325), abs=0.02)


def test_missing_vector_fails():
    vectors, devices = synthetic()
    del vectors["v(b)"]
    with pytest.raises(Exception):
        bench_top.figures(vectors, devices)


@pytest.fixture
def bench_run(monkeypatch, tmp_path):
    """main() on the synthetic run, with trim, netlist and simulator left out."""
    vectors, devices = synthetic()
    monkeypatch.setattr(bench_top, "corner", lambda: {"dir": tmp_path})
    monkeypatch.setattr(bench_top.macro, "trimmed", lambda where: {"ref_code": 8, "led_code": 8})
    monkeypatch.setattr(bench_top, "analog_devices", lambda where: devices)
    monkeypatch.setattr(bench_top, "top_deck", lambda *args: "")
    monkeypatch.setattr(bench_top.macro, "run", lambda *args, **kwargs: (vectors, ""))


def test_failed_loop_deck_keeps_the_transient_figures(bench_run, monkeypatch, capsys):

    def no_margin(where, seeds):
        raise SimulationError("the loop deck printed no margin")

    monkeypatch.setattr(bench_top, "loop_margins", no_margin)
    assert bench_top.main() == 0
    printed = capsys.readouterr().out
    assert "iled_err_pct = " in printed and "droop_mv = " in printed and "body_fwd_max_v = " in printed
    assert "pm_ac_0ma_deg" not in printed and "pm_gap_deg" not in printed
    assert "held loop deck failed" in printed


def test_loop_margins_and_gap(bench_run, monkeypatch, capsys):
    seen = {}

    def margins(where, seeds):
        seen.update(seeds)
        return 70.0, 58.0

    monkeypatch.setattr(bench_top, "loop_margins", margins)
    assert bench_top.main() == 0
    printed = capsys.readouterr().out
    assert "pm_ac_0ma_deg = 70" in printed and "pm_ac_20ma_deg = 58" in printed
    # the ring reads 65 at both loads: 5 and 7 degrees apart, the larger printed
    assert "pm_gap_deg = 7" in printed
    assert seen["20ma"] == (pytest.approx(0.9), pytest.approx(0.04, rel=1e-4))
    assert seen["0ma"] == (pytest.approx(0.7), pytest.approx(0.025, rel=1e-4))


def test_droop_reads_the_lowest_vout_over_its_span_alone():
    time = np.arange(0, 40e-6, 10e-9)
    vout = np.full_like(time, 4.75)
    vout[np.abs(time - 15e-6) < 5e-9] = 4.70
    vout[np.abs(time - 31e-6) < 5e-9] = 4.60
    # the 4.60 V dip lies 21 us after the command, outside the span
    assert bench_top.droop_mv(time, vout, 4.80, 10e-6) == pytest.approx(100.0)
    assert bench_top.droop_mv(time, vout, 4.80, 12e-6) == pytest.approx(200.0)
    with pytest.raises(bench_top.measure.MeasureError):
        bench_top.droop_mv(time, vout, 4.80, 25e-6)
