import math

import numpy as np
import pytest

from opal_pump import bench_model, model
from opal_pump.measure import MeasureError
from opal_pump.ngspice import SimulationError

BASE = dict(vdd=3.3, vref=1.2, vref_step=0.0073, divider=4.0, i_divider=0.2e-3, offset=1e-3, gain=100.0,
            vea_max=2.5, gm_vi=0.5e-3, vea_zero=0.8, ratio=200.0, duty=0.5, r_phase1=2.0, r_phase2=3.0,
            vref_noise=100e-6)


def params(**changes):
    return model.Parameters(**(BASE | changes))


# pump output impedance

def test_impedance_slow_switching_is_one_over_f_c():
    assert model.output_impedance(1e6, 100e-9, (1e-3, 1e-3), (0.5e-6, 0.5e-6)) == pytest.approx(10.0, rel=1e-6)


def test_impedance_fast_switching_is_resistance_over_duty():
    # equal phases of 100 ohm at 50 %: 4 R
    assert model.output_impedance(1e6, 100e-9, (100.0, 100.0), (0.5e-6, 0.5e-6)) == pytest.approx(400.0, rel=1e-3)
    # unequal: R1 T/t1 + R2 T/t2
    fast = model.output_impedance(1e6, 100e-9, (200.0, 100.0), (0.25e-6, 0.75e-6))
    assert fast == pytest.approx(200 * 4 + 100 * 4 / 3, rel=1e-3)


def test_impedance_equal_phases_follow_coth():
    # x = 0.5 us / (2.5 ohm x 100 nF) = 2
    assert model.output_impedance(1e6, 100e-9, (2.5, 2.5), (0.5e-6, 0.5e-6)) == pytest.approx(
        1 / math.tanh(1.0) / 0.1, rel=1e-9)
    assert 1 / math.tanh(1.0) / 0.1 == pytest.approx(13.1304, rel=1e-5)


def test_impedance_phases_in_either_order():
    one = model.output_impedance(1e6, 100e-9, (2.0, 5.0), (0.4e-6, 0.6e-6))
    other = model.output_impedance(1e6, 100e-9, (5.0, 2.0), (0.6e-6, 0.4e-6))
    assert one == pytest.approx(other)
    assert one > model.output_impedance(1e6, 100e-9, (2.0, 2.0), (0.4e-6, 0.6e-6))


@pytest.mark.parametrize("resistances, durations", [((2.0,), (0.5e-6, 0.5e-6)), ((), ()), ((0.0, 2.0), (0.5e-6, 0.5e-6)),
                                                    ((2.0, 2.0), (-0.5e-6, 0.5e-6))])
def test_impedance_rejects_bad_phases(resistances, durations):
    with pytest.raises(model.ModelError):
        model.output_impedance(1e6, 100e-9, resistances, durations)


# mean VOUT

def test_loop_transconductance():
    # 100 x 0.5 mA/V x 200 x 0.5 / 4
    assert model.loop_transconductance(params()) == pytest.approx(1.25)


def test_mean_vout_known_answer():
    operating = model.mean_vout(params(), 20e-3)
    # 4 x (1.2 + 1 mV) - 20.2 mA / 1.25 A/V
    assert operating.regulated == pytest.approx(4.804 - 0.01616, abs=1e-9)
    assert operating.vout == operating.regulated
    assert operating.vea == pytest.approx(0.8 + 20.2e-3 / 0.05)
    assert not operating.saturated


def test_load_and_offset_signs():
    assert model.mean_vout(params(), 20e-3).vout < model.mean_vout(params(), 0.0).vout
    assert model.mean_vout(params(offset=2e-3), 20e-3).vout - model.mean_vout(params(), 20e-3).vout == pytest.approx(4e-3)
    assert model.mean_vout(params(gain=200.0), 20e-3).vout > model.mean_vout(params(), 20e-3).vout


def test_pump_limit_known_answer():
    p = params()
    operating = model.mean_vout(p, 20e-3)
    assert operating.pump_limit == pytest.approx(6.6 - 20.2e-3 * model.pump_impedance(p))
    assert operating.headroom == pytest.approx(operating.pump_limit - operating.regulated)


def test_lower_of_loop_and_pump_in_both_orders():
    regulating = model.mean_vout(params(), 20e-3)
    assert regulating.pump_limit > regulating.regulated
    assert regulating.vout == regulating.regulated
    starved = model.mean_vout(params(vdd=2.4), 20e-3)
    assert starved.pump_limit < starved.regulated
    assert starved.vout == starved.pump_limit
    assert starved.saturated and starved.headroom < 0


def test_error_amplifier_at_the_top_of_its_swing_saturates():
    assert model.mean_vout(params(vea_max=1.1), 20e-3).saturated
    assert not model.mean_vout(params(vea_max=1.3), 20e-3).saturated


def test_negative_load_fails():
    with pytest.raises(model.ModelError):
        model.mean_vout(params(), -1e-3)


# ripple, trim residue and noise

def test_ripple_known_answer():
    # 20.2 mA x 0.5 us / 470 nF + 20 mohm x 40.4 mA
    assert model.ripple_pp(params(), 20e-3) == pytest.approx(20.2e-3 * 0.5e-6 / 470e-9 + 0.02 * 40.4e-3)
    assert model.ripple_pp(params(duty=0.4), 20e-3) > model.ripple_pp(params(), 20e-3)


def test_trim_residue_is_half_a_step_at_vout():
    assert model.trim_residue(params()) == pytest.approx(4.0 * 0.0073 / 2)


def test_widest_step_in_either_direction():
    assert model.widest_step([1.000, 1.007, 1.021, 1.028]) == pytest.approx(0.014)
    assert model.widest_step([1.028, 1.021, 1.007, 1.000]) == pytest.approx(0.014)
    assert model.trim_residue(params(divider=4.0, vref_step=0.0073)) == pytest.approx(0.0146)


def test_widest_step_needs_two_codes():
    with pytest.raises(model.ModelError):
        model.widest_step([1.2])


def test_led_trim_residue_is_half_the_widest_ratio():
    # steps of 3.5 %, one of 7.1225 % (two steps): a part in the middle of that gap is 3.5 % from either end
    currents = [10e-3 * 1.035 ** code for code in range(8)] + [10e-3 * 1.035 ** (code + 1) for code in range(8, 16)]
    assert model.led_trim_residue(currents) == pytest.approx(0.035, rel=1e-9)
    assert model.led_trim_residue(currents[::-1]) == pytest.approx(0.035, rel=1e-9)
    assert model.led_trim_residue([10e-3 * 1.035 ** code for code in range(16)]) == pytest.approx(0.01735, rel=1e-3)


@pytest.mark.parametrize("currents", [[20e-3], [20e-3, 0.0, 21e-3], [20e-3, -21e-3]])
def test_led_trim_residue_rejects_bad_ladders(currents):
    with pytest.raises(model.ModelError):
        model.led_trim_residue(currents)


def test_noise_at_vout():
    assert model.noise_at_vout(params()) == pytest.approx(400e-6)


# parameters

def test_missing_parameter_fails():
    values = dict(BASE)
    del values["gain"]
    with pytest.raises(model.ModelError, match="gain"):
        model.Parameters.from_mapping(values)


def test_unknown_parameter_fails():
    with pytest.raises(model.ModelError, match="gian"):
        model.Parameters.from_mapping(BASE | {"gian": 100.0})


@pytest.mark.parametrize("name, value", [("gain", "100"), ("vref", float("nan")), ("duty", None), ("ratio", True),
                                         ("gain", -100.0), ("gm_vi", 0.0), ("divider", 0.9), ("duty", 1.2),
                                         ("c_out", float("inf"))])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError, match=name):
        model.Parameters.from_mapping(BASE | {name: value})


def test_signed_parameters_may_be_negative():
    assert model.Parameters.from_mapping(BASE | {"offset": -2e-3, "vea_zero": -0.1}).offset == -2e-3


# bench arithmetic on known curves

def test_drive_line_on_a_straight_converter():
    vea = np.linspace(0.6, 2.2, 801)
    i_ctrl = 0.7e-3 * (vea - 0.8) + 20e-6
    i_mt = 200 * 0.7e-3 * (vea - 0.8)
    vea_load, gm_vi, ratio, vea_zero = bench_model.drive_line(vea, i_mt, i_ctrl, 44.5e-3)
    assert vea_load == pytest.approx(0.8 + 44.5e-3 / 0.14, abs=1e-6)
    assert gm_vi == pytest.approx(0.7e-3, rel=1e-6)
    assert ratio == pytest.approx(200, rel=1e-6)
    assert vea_zero == pytest.approx(0.8, abs=1e-6)


def test_drive_line_fails_outside_the_ramp():
    vea = np.linspace(0.6, 2.2, 801)
    i_mt = 0.14 * (vea - 0.5)
    with pytest.raises(SimulationError):
        bench_model.drive_line(vea, i_mt, i_mt / 200, 1.0)


def test_amplifier_line_known_answer():
    vea = np.linspace(0.3, 2.5, 500)
    curve = (vea, 0.5e-3 - (vea - 1.0) / 300)
    offset, gain = bench_model.amplifier_line(curve, 0.8, 1.2)
    assert offset == pytest.approx(0.5e-3 + 0.2 / 300)
    assert gain == pytest.approx(300)


def test_amplifier_line_fails_outside_the_sweep():
    vea = np.linspace(0.9, 1.5, 50)
    with pytest.raises(SimulationError):
        bench_model.amplifier_line((vea, -vea / 300), 0.8, 1.2)


def test_rising_part_drops_the_flat_foot():
    vea = np.linspace(0.2, 2.0, 10)
    i_mt = np.array([21, 21, 21, 22, 25, 30, 36, 43, 51, 60]) * 1e-3
    kept_vea, kept_mt, kept_ctrl = bench_model.rising_part(vea, i_mt, i_mt / 200)
    assert kept_vea[0] == pytest.approx(vea[2]) and len(kept_mt) == 8
    assert kept_ctrl[0] == pytest.approx(21e-3 / 200)


def test_rising_part_starts_after_a_dip_higher_up():
    vea = np.linspace(0.2, 2.0, 10)
    i_mt = np.array([21, 22, 25, 30, 36, 35, 43, 51, 60, 70]) * 1e-3
    kept_vea, kept_mt, _ = bench_model.rising_part(vea, i_mt, i_mt / 200)
    assert kept_mt[0] == pytest.approx(35e-3) and kept_vea[0] == pytest.approx(vea[5])


def test_rising_part_fails_without_a_ramp():
    vea = np.linspace(0.2, 2.0, 5)
    with pytest.raises(SimulationError):
        bench_model.rising_part(vea, np.full(5, 21e-3), np.full(5, 1e-4))


def test_echoed_values():
    assert bench_model.echoed({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(SimulationError, match="b"):
        bench_model.echoed({"a": 1.0}, "a", "b")
    with pytest.raises(SimulationError):
        bench_model.echoed({"a": float("nan")}, "a")


def macro_vectors(vout_mean=4.75, iled=20e-3):
    time = np.linspace(0, bench_model.T_END, 4001)
    ripple = 0.012 * np.sin(2 * np.pi * 1e6 * time)
    return {"time": time, "v(vout)": vout_mean + ripple, "v(xdut.vea)": np.full_like(time, 1.15),
            "v(vref)": np.full_like(time, 1.222), "i(vled_drop)": np.full_like(time, iled)}


def test_macro_figures_known_answer():
    out = bench_model.macro_figures(macro_vectors(4.7412))
    assert out["vout"] == pytest.approx(4.7412, abs=1e-5)
    assert out["ripple"] == pytest.approx(0.024, rel=1e-3)
    assert out["iled"] == pytest.approx(20e-3)
    assert out["vea"] == pytest.approx(1.15)
    bench_model.check_macro(out)


def test_macro_drift_in_either_direction_fails():
    # 0.1 V/ms moves the halves' means 0.5 mV apart, 0.04 V/ms only 0.2 mV
    vectors = macro_vectors()
    vectors["v(vout)"] = vectors["v(vout)"] + 40.0 * vectors["time"]
    bench_model.check_macro(bench_model.macro_figures(vectors))
    for slope in (100.0, -100.0):
        vectors = macro_vectors()
        vectors["v(vout)"] = vectors["v(vout)"] + slope * (vectors["time"] - bench_model.WINDOW[0])
        with pytest.raises(MeasureError, match="halves"):
            bench_model.check_macro(bench_model.macro_figures(vectors))


def test_macro_fails_without_led_current():
    for iled in (10e-3, 30e-3):
        with pytest.raises(MeasureError, match="LED"):
            bench_model.check_macro(bench_model.macro_figures(macro_vectors(iled=iled)))
    vectors = macro_vectors()
    del vectors["v(xdut.vea)"]
    with pytest.raises(KeyError):
        bench_model.macro_figures(vectors)
