import math

import numpy as np
import pytest

from opal_pump import bench_top


def synthetic(iled_final=19.0e-3, droop=0.06):
    time = np.arange(0, bench_top.T_END + 1e-9, 20e-9)
    vout = np.clip((time - 20e-6) / 30e-6, 0, 1) * 4.78
    on = (time >= bench_top.T_LED_ON) & (time < bench_top.T_LED_OFF)
    after_on = time - bench_top.T_LED_ON
    vout = np.where(time >= bench_top.T_LED_ON, 4.74 - droop * np.exp(-np.maximum(after_on, 0) / 3e-6), vout)
    vout = np.where(time >= bench_top.T_LED_OFF, 4.78, vout)
    iled = np.where(on, iled_final * (1 - np.exp(-np.maximum(after_on, 0) / 0.2e-6)), 0.0)
    vectors = {
        "time": time, "v(vout)": vout, "i(vled_drop)": iled,
        "i(vdd_source)": -np.where(on, 2 * iled_final + 0.6e-3, 0.6e-3), "v(vdd)": np.full_like(time, 3.3),
        "v(en)": np.where(time >= bench_top.T_EN, 1.8, 0.0), "v(led_on)": np.where(on, 1.8, 0.0),
        "v(a)": vout, "v(b)": np.full_like(time, 3.3),
        "v(xdut.vea)": np.where(on, 0.9, 0.7),
    }
    devices = [("xdut.xm1", "p", "a", "0", "b", "b"), ("xdut.xm2", "n", "a", "0", "0", "0")]
    return vectors, devices


def test_known_figures():
    out, worst = bench_top.figures(*synthetic())
    assert out["iled_err_pct"] == pytest.approx(5.0, rel=1e-3)
    assert out["iq_ma"] == pytest.approx(0.6, rel=1e-3)
    assert out["droop_mv"] == pytest.approx(40 + 60, rel=0.02)
    # 4.74 - 0.06 exp(-t/3u) leaves the band's lower edge never, so the recovery is immediate
    assert out["t_recover_us"] == pytest.approx(0.0, abs=1e-3)
    # VOUT crosses 4.6075 V on its ramp at 20 + 30 * 4.6075 / 4.78 us, 12 us after enable
    assert out["t_inband_us"] == pytest.approx(20 + 30 * 4.6075 / 4.78 - 12, abs=0.05)
    assert out["iled_rise_us"] == pytest.approx(0.2e-6 * math.log(9) * 1e6, rel=0.02)
    assert out["eff_pct"] == pytest.approx(4.74 * 19.0 / (3.3 * (2 * 19.0 + 0.6)) * 100, rel=0.01)
    # a recovery with no overshoot reads as a damping ratio of one
    assert out["pm_ring_20ma_deg"] == pytest.approx(76.35, abs=1.0)
    assert worst["vds"][0] == pytest.approx(3.3, rel=1e-3)
    assert out["body_fwd_max_v"] == pytest.approx(4.78 - 3.3, rel=1e-3)


def test_seeds_and_drift():
    vectors, devices = synthetic()
    time = vectors["time"]
    # VOUT creeps up 2 mV through the 0 mA window and down 5 mV through the 20 mA one
    zero = (bench_top.T_LED_ON - bench_top.SETTLED, bench_top.T_LED_ON - 1e-6)
    loaded = (bench_top.T_LED_OFF - bench_top.SETTLED, bench_top.T_LED_OFF - 1e-6)
    creep = np.where((time >= zero[0]) & (time < bench_top.T_LED_ON), 2e-3 * (time - zero[0]) / (zero[1] - zero[0]), 0)
    creep -= np.where((time >= loaded[0]) & (time < bench_top.T_LED_OFF), 5e-3 * (time - loaded[0]) / (loaded[1] - loaded[0]), 0)
    vectors["v(vout)"] = vectors["v(vout)"] + creep
    out, _ = bench_top.figures(vectors, devices)
    assert out["drift_0ma_mv"] == pytest.approx(2.0, abs=0.15)
    assert out["drift_20ma_mv"] == pytest.approx(-5.0, abs=0.3)
    assert out["drift_after_mv"] == pytest.approx(0.0, abs=0.05)
    assert out["vea_0ma_v"] == pytest.approx(0.7, abs=1e-6)
    assert out["vea_20ma_v"] == pytest.approx(0.9, abs=1e-6)


def test_vout_out_of_band_at_the_end_reads_the_whole_window():
    vectors, devices = synthetic()
    time = vectors["time"]
    # VOUT climbs out of the band through the pulse and stays there, as at fast_hot before the feed-forward fix
    rising = (time >= bench_top.T_LED_ON) & (time < bench_top.T_LED_OFF)
    vectors["v(vout)"] = np.where(rising, 4.74 + 0.2 * (time - bench_top.T_LED_ON) / 60e-6, vectors["v(vout)"])
    out, _ = bench_top.figures(vectors, devices)
    assert out["t_recover_us"] == pytest.approx((bench_top.T_LED_OFF - bench_top.T_LED_ON) * 1e6, rel=1e-3)


def test_deep_droop_counts_recovery():
    out, _ = bench_top.figures(*synthetic(droop=0.3))
    # 4.74 - 0.3 exp(-t/3u) reaches 4.6075 V at 3 ln(0.3 / 0.1325) us
    assert out["t_recover_us"] == pytest.approx(3 * math.log(0.3 / 0.1325), rel=0.01)


def test_missing_vector_fails():
    vectors, devices = synthetic()
    del vectors["v(b)"]
    with pytest.raises(Exception):
        bench_top.figures(vectors, devices)
