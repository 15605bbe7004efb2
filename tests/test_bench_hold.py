import numpy as np
import pytest

from opal_pump import bench_hold


def synthetic(pulse_level=4.70, hold_level=4.78, creep=3e-3):
    time = np.arange(0, bench_hold.T_END + 1e-9, 10e-9)
    ripple = 5e-3 * np.sin(2 * np.pi * 1e6 * time)
    on = (time >= bench_hold.T_LED_ON) & (time < bench_hold.T_LED_OFF)
    # the last 100 us of each interval creep by `creep` volts, up in the pulse and down in the hold
    pulse_ramp = np.clip((time - (bench_hold.T_LED_OFF - 100e-6)) / 100e-6, 0, 1) * creep
    hold_ramp = -np.clip((time - (bench_hold.T_END - 101e-6)) / 100e-6, 0, 1) * creep
    vout = np.where(on, pulse_level + pulse_ramp, np.where(time >= bench_hold.T_LED_OFF, hold_level + hold_ramp, 4.75))
    return {"time": time, "v(vout)": vout + ripple, "v(xdut.vea)": np.where(on, 0.9, 0.6),
            "i(vled_drop)": np.where(on, 20e-3, 0.0)}


def test_levels_and_drift():
    out = bench_hold.figures(synthetic())
    assert out["vout_pulse_end_v"] == pytest.approx(4.703, abs=2e-4)
    assert out["vout_hold_end_v"] == pytest.approx(4.777, abs=2e-4)
    assert out["drift_pulse_end_mv"] == pytest.approx(3.0, abs=0.15)
    assert out["drift_hold_end_mv"] == pytest.approx(-3.0, abs=0.15)
    assert out["vea_pulse_end_v"] == pytest.approx(0.9)
    assert out["vea_hold_end_v"] == pytest.approx(0.6)
    assert out["iled_pulse_end_ma"] == pytest.approx(20.0, rel=1e-3)
    assert out["vout_pulse_in_band"] == 1 and out["vout_hold_in_band"] == 1


def test_out_of_band_levels_are_flagged():
    out = bench_hold.figures(synthetic(pulse_level=4.92, hold_level=4.55))
    assert out["vout_pulse_in_band"] == 0 and out["vout_hold_in_band"] == 0


def test_missing_vector_fails():
    vectors = synthetic()
    del vectors["v(xdut.vea)"]
    with pytest.raises(KeyError):
        bench_hold.figures(vectors)


def test_record_lists_passes_and_failures(tmp_path):
    good = tmp_path / "spec" / "hold" / "fast_hot"
    bad = tmp_path / "spec" / "hold" / "slow_cold"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "command.log").write_text("vout_pulse_end_v = 4.801\ndrift_pulse_end_mv = 0.4\nvout_hold_end_v = 4.78\n"
                                      "drift_hold_end_mv = -0.2\nvout_pulse_in_band = 1\nvout_hold_in_band = 1\n")
    (bad / "command.log").write_text("hold bench failed: ngspice exited 1\n")
    output = tmp_path / "hold.md"
    bench_hold.record(tmp_path, output)
    text = output.read_text()
    assert "| fast_hot | 4.8010 | +0.40 | 4.7800 | -0.20 | pass |" in text
    assert "| slow_cold | the run gave no figures" in text and text.rstrip().endswith("fail |")


def test_record_without_runs_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_hold.record(tmp_path, tmp_path / "hold.md")
