import math
from time import process_time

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


# load steps that the loop alone answers

def loop_output(zeta, ring_hz, tail, after):
    """Output impedance step response of a type II loop: closed-loop poles at 1/tail and a pair at
    ring_hz with damping zeta, and the zero that the output capacitor leaves."""
    wn = 2 * math.pi * ring_hz
    rate = 1 / tail
    numerator = np.array([1.0, rate + 2 * zeta * wn])
    if zeta == 1:
        a = np.polyval(numerator, -rate) / (wn - rate) ** 2
        c = np.polyval(numerator, -wn) / (rate - wn)
        b = (numerator[0] * (rate - wn) - np.polyval(numerator, -wn)) / (rate - wn) ** 2
        return a * np.exp(-rate * after) + (b + c * after) * np.exp(-wn * after)
    denominator = np.polymul([1.0, rate], [1.0, 2 * zeta * wn, wn ** 2])
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    return np.real(np.sum(residues[:, None] * np.exp(np.outer(poles, after)), axis=0))


T_STEP = 5e-6


def load_step(zeta, ring_hz=60e3, tail=79e-6, drop=-10e-3, span=50e-6, noise=20e-6, seed=7):
    """VOUT on a 20 ns grid with 0.3 mV of 1 MHz pump ripple, averaged over one pump period as
    the top bench does, plus noise. The first drop is scaled to `drop`."""
    time = np.arange(0, T_STEP + span + 2e-6, 20e-9)
    after = np.clip(time - T_STEP, 0, None)
    response = np.where(time > T_STEP, loop_output(zeta, ring_hz, tail, after), 0.0)
    response *= drop / response[np.argmax(np.abs(response))]
    vout = 4.75 + response + 0.3e-3 * ((time * 1e6) % 1.0 - 0.5)
    smooth_time, smooth = measure.moving_average(time, vout, 1e-6)
    return smooth_time, smooth + noise * np.random.default_rng(seed).standard_normal(len(smooth))


def read_ring(time, value, span=50e-6, floor=0.1e-3):
    # the one-period average starts to fall half a period ahead of the step
    return measure.ring_margin(time, value, T_STEP - 0.5e-6, T_STEP + span - 0.5e-6, 79e-6, floor)


def damped_hz(zeta, ring_hz):
    return ring_hz * math.sqrt(1 - zeta ** 2)


@pytest.mark.parametrize("zeta, margin", [(0.7, 65.0), (0.5, 52.0)])
def test_ring_margin_known_answers(zeta, margin):
    result = read_ring(*load_step(zeta))
    assert not result.bound
    assert result.margin_deg == pytest.approx(margin, abs=3)
    assert result.zeta == pytest.approx(zeta, abs=0.03)
    assert result.ring_hz == pytest.approx(damped_hz(zeta, 60e3), rel=0.05)
    assert result.tail_s == pytest.approx(79e-6, rel=0.15)
    assert result.drop_v == pytest.approx(-10e-3, rel=0.02)
    assert result.residual_v < 30e-6


@pytest.mark.parametrize("zeta", [1.0, 1.3])
def test_ring_margin_without_ringing_is_a_bound(zeta):
    for ring_hz in (30e3, 60e3, 90e3):
        result = read_ring(*load_step(zeta, ring_hz=ring_hz))
        assert result.bound
        # 0.1 mV on a 10 mV drop is 1 % overshoot, zeta 0.826
        expected = measure.phase_margin_from_damping(measure.damping_from_overshoot(0.1e-3 / abs(result.drop_v)))
        assert result.margin_deg == pytest.approx(expected)
        assert result.margin_deg == pytest.approx(70.9, abs=0.2)
        assert "or more" in result.text()


def test_ring_bound_follows_the_floor():
    coarse = read_ring(*load_step(1.0), floor=0.3e-3)
    fine = read_ring(*load_step(1.0), floor=0.1e-3)
    assert coarse.bound and fine.bound
    assert coarse.margin_deg == pytest.approx(67.4, abs=0.2)
    assert coarse.margin_deg < fine.margin_deg


def test_ring_bound_is_below_any_margin_that_would_ring():
    # a floor of 0.284 mV puts the bound at zeta 0.75 (67.7 degrees); a loop just under it must be read
    floor = 10e-3 * math.exp(-math.pi * 0.75 / math.sqrt(1 - 0.75 ** 2))
    assert read_ring(*load_step(1.0), floor=floor).margin_deg == pytest.approx(
        measure.phase_margin_from_damping(0.75), abs=0.3)
    result = read_ring(*load_step(0.72), floor=floor)
    assert not result.bound
    assert result.margin_deg == pytest.approx(measure.phase_margin_from_damping(0.72), abs=3)


@pytest.mark.parametrize("drop", [-10e-3, 10e-3])
def test_ring_margin_of_either_step(drop):
    result = read_ring(*load_step(0.7, drop=drop))
    assert result.margin_deg == pytest.approx(65.0, abs=3)
    assert math.copysign(1, result.drop_v) == math.copysign(1, drop)
    assert abs(result.drop_v) == pytest.approx(10e-3, rel=0.02)


@pytest.mark.parametrize("tail", [40e-6, 150e-6])
def test_ring_margin_with_tail_off_its_start(tail):
    result = read_ring(*load_step(0.7, tail=tail))
    assert result.margin_deg == pytest.approx(65.0, abs=3)
    assert result.tail_s == pytest.approx(tail, rel=0.15)


@pytest.mark.parametrize("ring_hz, zeta", [(30e3, 0.7), (30e3, 0.5), (90e3, 0.7), (90e3, 0.5)])
def test_ring_margin_at_other_ring_frequencies(ring_hz, zeta):
    result = read_ring(*load_step(zeta, ring_hz=ring_hz, span=60e-6 if ring_hz < 60e3 else 40e-6),
                       span=60e-6 if ring_hz < 60e3 else 40e-6)
    assert result.margin_deg == pytest.approx(measure.phase_margin_from_damping(zeta), abs=3)
    assert result.ring_hz == pytest.approx(damped_hz(zeta, ring_hz), rel=0.05)


def test_ring_frequency_tracks_the_loop():
    slow = read_ring(*load_step(0.5, ring_hz=45e3))
    fast = read_ring(*load_step(0.5, ring_hz=90e3))
    assert fast.ring_hz / slow.ring_hz == pytest.approx(2.0, rel=0.05)
    assert fast.margin_deg == pytest.approx(slow.margin_deg, abs=1)


def test_ring_margin_with_the_bench_residue():
    # ripple left after the average, and a 20 uV step in the tail
    time, value = load_step(0.7)
    value = value + 0.1e-3 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 20e-6 * (time > 31e-6)
    assert read_ring(time, value).margin_deg == pytest.approx(65.0, abs=3)
    time, value = load_step(1.0)
    value = value + 0.1e-3 * np.sin(2 * math.pi * 1e6 * time + 0.3) + 20e-6 * (time > 31e-6)
    assert read_ring(time, value).bound


def test_ring_margin_runtime():
    time, value = load_step(0.7)
    start = process_time()
    read_ring(time, value)
    assert process_time() - start < 2.0


def test_ring_margin_garbled_inputs_fail():
    time, value = load_step(0.7)
    with pytest.raises(MeasureError):
        measure.ring_margin(time, value, T_STEP, T_STEP + 10e-6, 79e-6, 0.1e-3)
    broken = value.copy()
    broken[len(broken) // 2] = float("nan")
    with pytest.raises(MeasureError):
        read_ring(time, broken)
    with pytest.raises(MeasureError):
        measure.ring_margin(time, value, T_STEP, time[-1] + 10e-6, 79e-6, 0.1e-3)
    with pytest.raises(MeasureError):
        measure.ring_margin(time, value, -5e-6, 40e-6, 79e-6, 0.1e-3)
    with pytest.raises(MeasureError):
        read_ring(time, np.full_like(value, 4.75) + 20e-6 * np.sin(time * 1e5))
    with pytest.raises(MeasureError):
        measure.ring_margin(time, value, T_STEP, T_STEP + 50e-6, 0.0, 0.1e-3)
    with pytest.raises(MeasureError):
        measure.ring_margin(time, value, T_STEP, T_STEP + 50e-6, 79e-6, -0.1e-3)


def ring_result(margin, bound):
    return measure.RingResult(margin, bound, 0.7, 43e3, 79e-6, 20e-6, -10e-3, 0.7e-3)


def test_margin_gap_in_both_orders():
    measured = ring_result(65.0, False)
    assert measure.margin_gap(70.0, measured) == pytest.approx(5.0)
    assert measure.margin_gap(62.0, measured) == pytest.approx(3.0)
    bound = ring_result(70.9, True)
    assert measure.margin_gap(75.0, bound) == 0.0
    assert measure.margin_gap(68.0, bound) == pytest.approx(2.9)
    with pytest.raises(MeasureError):
        measure.margin_gap(float("nan"), measured)
