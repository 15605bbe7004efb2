import math

import numpy as np
import pytest

from opal_pump import measure
from opal_pump.measure import MeasureError


def ramp_step(delay=1e-6, rise=0.5e-6, final=20e-3):
    time = np.linspace(0, 10e-6, 10001)
    value = np.clip((time - delay) / rise, 0, 1) * final
    return time, value


def test_rise_time_of_linear_ramp():
    time, value = ramp_step(rise=0.5e-6)
    assert measure.rise_time(time, value, 0.5e-6, 5e-6, 9e-6) == pytest.approx(0.4e-6, rel=1e-3)


def test_rise_time_scales_with_edge():
    time, value = ramp_step(rise=1e-6)
    assert measure.rise_time(time, value, 0.5e-6, 5e-6, 9e-6) == pytest.approx(0.8e-6, rel=1e-3)


def test_rise_time_refuses_a_falling_edge():
    time, value = ramp_step()
    with pytest.raises(MeasureError):
        measure.rise_time(time, 20e-3 - value, 0.5e-6, 5e-6, 9e-6)


def test_crossing_direction():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time / 2)
    assert measure.crossing(time, value, 0.5, True) == pytest.approx(1 / 3, abs=2e-3)
    assert measure.crossing(time, value, 0.5, False) == pytest.approx(5 / 3, abs=2e-3)
    with pytest.raises(MeasureError):
        measure.crossing(time, value, 2.0, True)


def test_settle_error_pct():
    time = np.linspace(0, 10e-6, 1001)
    value = 20e-3 * (1 - np.exp(-time / 0.5e-6))
    # exp(-4) at 2 us
    assert measure.settle_error_pct(time, value, 2e-6, 8e-6, 10e-6) == pytest.approx(100 * math.exp(-4), rel=0.01)


def test_average_and_extremes():
    time = np.linspace(0, 1, 1001)
    value = 3 * time
    assert measure.average(time, value, 0, 1) == pytest.approx(1.5)
    assert measure.window_extreme(time, value, 0.2, 0.4, True) == pytest.approx(1.2)
    assert measure.window_extreme(time, value, 0.2, 0.4, False) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        measure.average(time, value, 0.5, 1.5)


def test_time_inside_after_dip():
    time = np.linspace(0, 20e-6, 2001)
    value = 4.75 - 0.3 * np.exp(-time / 2e-6)
    # leaves the lower edge at 4.6075: 0.3 exp(-t/2u) = 0.1425
    expected = -2e-6 * math.log(0.1425 / 0.3)
    assert measure.time_inside(time, value, 0, 4.6075, 4.8925) == pytest.approx(expected, rel=1e-3)


def test_time_inside_after_overshoot_and_at_start():
    time = np.linspace(0, 20e-6, 2001)
    value = 4.75 + 0.3 * np.exp(-time / 2e-6)
    expected = -2e-6 * math.log(0.1425 / 0.3)
    assert measure.time_inside(time, value, 0, 4.6075, 4.8925) == pytest.approx(expected, rel=1e-3)
    assert measure.time_inside(time, 4.75 + 0 * time, 0, 4.6075, 4.8925) == 0.0


def test_time_inside_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.time_inside(time, 5 + 0 * time, 0, 4.6, 4.9)


def test_damping_and_phase_margin():
    # 16.3 % overshoot is zeta 0.5, whose loop margin is 51.8 degrees
    zeta = measure.damping_from_overshoot(0.163)
    assert zeta == pytest.approx(0.5, abs=2e-3)
    assert measure.phase_margin_from_damping(0.5) == pytest.approx(51.8, abs=0.1)
    assert measure.phase_margin_from_damping(0.25) < measure.phase_margin_from_damping(0.5)
    assert measure.damping_from_overshoot(0.0) == 1.0


def test_moving_average_removes_ripple():
    time = np.linspace(0, 20e-6, 20001)
    value = 4.75 + 0.02 * np.sin(2 * math.pi * 1e6 * time)
    grid, smooth = measure.moving_average(time, value, 1e-6)
    assert np.abs(smooth - 4.75).max() < 1e-3


def test_stress_picks_worst_in_either_order():
    nets = {"0": np.zeros(3), "a": np.array([0, 5.0, 1]), "b": np.array([0, 2.0, 7.0]), "w": np.array([4.0, 4.0, 4.0])}
    first = ("m1", "p", "a", "0", "b", "w")
    second = ("m2", "n", "b", "a", "0", "0")
    for devices in ([first, second], [second, first]):
        worst = measure.stress(nets, devices)
        assert worst["vgs"] == (pytest.approx(7.0), "m1")
        assert worst["vds"] == (pytest.approx(7.0), "m2")
        assert worst["body"] == (pytest.approx(3.0), "m1")


def test_stress_body_sign():
    nets = {"s": np.array([3.0]), "b": np.array([3.5]), "g": np.array([0.0]), "0": np.array([0.0])}
    worst = measure.stress(nets, [("mp", "p", "s", "g", "s", "b"), ("mn", "n", "g", "g", "0", "0")])
    assert worst["body"][0] == pytest.approx(-0.5)


def test_stress_nmos_junction_in_either_order():
    # CFN 0.3 V under the substrate on one drain, 0.1 V on another's source
    nets = {"0": np.zeros(3), "cfn": np.array([0.0, -0.3, 3.3]), "x": np.array([0.5, -0.1, 0.2]),
            "g": np.full(3, 3.0), "w": np.full(3, 3.3)}
    first = ("m1", "n", "cfn", "g", "0", "0")
    second = ("m2", "n", "g", "g", "x", "0")
    pmos = ("mp", "p", "g", "g", "w", "w")
    for devices in ([first, second, pmos], [pmos, second, first]):
        worst = measure.stress(nets, devices)
        assert worst["nbody"] == (pytest.approx(0.3), "m1")
        assert worst["body"] == (pytest.approx(0.0), "mp")
    worst = measure.stress({**nets, "cfn": np.array([0.0, 0.3, 3.3])}, [first, second, pmos])
    assert worst["nbody"] == (pytest.approx(0.1), "m2")


def test_stress_needs_both_kinds():
    nets = {"s": np.array([3.0]), "b": np.array([3.5]), "g": np.array([0.0])}
    with pytest.raises(MeasureError):
        measure.stress(nets, [("mp", "p", "s", "g", "s", "b")])


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        measure.average([0, 1, 1], [1, 2, 3], 0, 1)
    with pytest.raises(MeasureError):
        measure.average([0, 1, 2], [1, float("nan"), 3], 0, 2)
    with pytest.raises(MeasureError):
        measure.average([0, 1, 2], [1, 2], 0, 2)
    with pytest.raises(MeasureError):
        measure.stress({"a": np.zeros(2)}, [("m", "n", "a", "a", "a", "missing")])
    with pytest.raises(MeasureError):
        measure.stress({}, [])


def second_order_recovery(zeta, first=-0.1, omega=2 * math.pi * 100e3):
    time = np.linspace(0, 60e-6, 6001)
    wd = omega * math.sqrt(1 - zeta ** 2)
    response = np.exp(-zeta * omega * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * time))
    return time, 4.75 + first * response


@pytest.mark.parametrize("zeta", [0.2, 0.4])
def test_ring_ratio_of_second_order(zeta):
    time, value = second_order_recovery(zeta)
    expected = math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-4, -1) == pytest.approx(expected, rel=0.03)
    time, value = second_order_recovery(zeta, first=+0.1)
    assert measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-4, 1) == pytest.approx(expected, rel=0.03)


def test_ring_ratio_ignores_a_large_first_excursion():
    time, value = second_order_recovery(0.3)
    expected = math.exp(-0.3 * math.pi / math.sqrt(1 - 0.09))
    value = value - 0.2 * np.exp(-time / 0.3e-6)
    assert measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-4, -1) == pytest.approx(expected, rel=0.05)


def test_ring_ratio_skips_the_old_level():
    # 40 mV above the new level until the step, then a droop that recovers with no overshoot
    time = np.linspace(0, 60e-6, 6001)
    value = np.where(time < 5e-6, 4.79, 4.75 - 0.06 * np.exp(-(time - 5e-6) / 2e-6))
    assert measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-3, -1) == 0.0
    assert measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-3, 1) == pytest.approx(0.06 / 0.04, rel=0.02)


def test_ring_ratio_without_ringing_and_below_floor():
    time = np.linspace(0, 60e-6, 6001)
    value = 4.75 - 0.1 * np.exp(-time / 3e-6)
    assert measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-3, -1) == 0.0
    with pytest.raises(MeasureError):
        measure.ring_ratio(time, 4.75 + 0 * time, 0, 50e-6, 55e-6, 60e-6, 1e-3, -1)
    with pytest.raises(MeasureError):
        measure.ring_ratio(time, value, 0, 50e-6, 55e-6, 60e-6, 1e-3, 0)
