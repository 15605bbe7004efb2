import math
from dataclasses import replace

import numpy as np
import pytest

from opal_pump import dynamics, model

BASE = dict(vdd=3.3, vref=1.2, vref_step=0.0073, divider=4.0, i_divider=0.2e-3, offset=1e-3, gain=100.0,
            vea_max=2.5, gm_vi=0.5e-3, vea_zero=0.8, ratio=200.0, duty=0.5, r_phase1=2.0, r_phase2=3.0,
            vref_noise=100e-6)
LOOP = dict(gm_ea=18e-6, i_source=2e-6, i_sink=1e-6, rz=1.2e6, cz=66e-12, cp=0.6e-12, i_ff=100e-6)


def params(**changes):
    return model.Parameters(**(BASE | changes))


def loop(**changes):
    return dynamics.Loop(**(LOOP | changes))


# parameters

@pytest.mark.parametrize("name, value", [("gm_ea", 0.0), ("rz", -1.0), ("cp", math.nan), ("i_ff", True), ("cz", "66p")])
def test_loop_rejects_bad_values(name, value):
    with pytest.raises(model.ModelError):
        loop(**{name: value})


# pump and amplifier

def test_pump_current_with_and_without_feed_forward():
    plant = dynamics.Averaged(params(), loop())
    # V-I converter starts at 0.8 + 100 uA / 0.5 mA/V = 1.0 V
    assert plant.vi_zero == pytest.approx(1.0)
    # ICTRL 0.5 mA/V x 0.2 V + 100 uA, times N D = 100
    assert plant.pump_current(1.2, 4.75, True) == pytest.approx(20e-3)
    assert plant.pump_current(1.2, 4.75, False) == pytest.approx(10e-3)
    assert plant.pump_current(0.9, 4.75, False) == 0.0
    assert plant.pump_current(0.9, 4.75, True) == pytest.approx(10e-3)


def test_pump_current_stops_at_the_impedance_limit():
    plant = dynamics.Averaged(params(), loop())
    limit = (6.6 - 6.5) / model.pump_impedance(params())
    assert plant.pump_current(2.5, 6.5, True) == pytest.approx(limit)
    assert plant.pump_current(2.5, 6.7, True) == 0.0


def test_amplifier_sign_and_unequal_slew_limits():
    plant = dynamics.Averaged(params(), loop())
    balance = 4.0 * (1.2 + 1e-3)
    # VOUT 1 mV low at VEA = vea_zero: 18 uA/V x 0.25 mV into VEA
    assert plant.amplifier_current(0.8, balance - 1e-3) == pytest.approx(18e-6 * 0.25e-3)
    assert plant.amplifier_current(0.8, balance + 1e-3) == pytest.approx(-18e-6 * 0.25e-3)
    assert plant.amplifier_current(0.8, balance - 1.0) == pytest.approx(2e-6)
    assert plant.amplifier_current(0.8, balance + 1.0) == pytest.approx(-1e-6)
    swapped = dynamics.Averaged(params(), loop(i_source=1e-6, i_sink=2e-6))
    assert swapped.amplifier_current(0.8, balance - 1.0) == pytest.approx(1e-6)
    assert swapped.amplifier_current(0.8, balance + 1.0) == pytest.approx(-2e-6)


def test_rest_at_20ma_is_the_model_mean_vout():
    plant = dynamics.Averaged(params(), loop())
    vcap, vea, vcz = plant.at_rest(20e-3, True)
    expected = model.mean_vout(params(), 20e-3)
    assert vcap == pytest.approx(expected.regulated, abs=1e-9)
    assert vea == pytest.approx(expected.vea) and vcz == vea
    derivatives = plant.derivatives(vcap, vea, vcz, 20e-3, True)
    assert max(abs(value) for value in derivatives) < 1e-6


def test_zero_capacitor_stops_at_the_converter_threshold():
    plant = dynamics.Averaged(params(), loop())
    high = 4.0 * 1.2 + 0.1
    # VOUT 100 mV high pulls the zero capacitor down above the floor, and no further at it
    assert plant.derivatives(high, 0.9, 1.1, 0.0, False)[2] < 0
    assert plant.derivatives(high, 0.9, plant.vi_zero, 0.0, False)[2] == 0.0
    # and up from the floor once VEA rises past it
    assert plant.derivatives(high, 1.2, plant.vi_zero, 0.0, False)[2] > 0


def test_rest_fails_where_the_pump_cannot_carry_the_load():
    with pytest.raises(model.ModelError):
        dynamics.Averaged(params(vdd=2.3), loop()).at_rest(20e-3, True)
    with pytest.raises(model.ModelError):
        dynamics.Averaged(params(), loop(i_ff=200e-6)).at_rest(0.0, True)


# load steps

def test_open_loop_droop_is_load_over_capacitance():
    # a nearly dead amplifier and no feed-forward: 20 mA out of 470 nF for 1 us is 42.55 mV
    slow = loop(gm_ea=1e-15, i_ff=1e-12)
    trace = dynamics.simulate(params(), slow, [(30e-6, 1e-6)], 35e-6)
    before = trace.vout[trace.time < 30e-6][-1]
    lowest = trace.vout.min()
    assert before - lowest == pytest.approx(20e-3 * 1e-6 / 470e-9 + 20e-3 * 0.02, rel=0.02)
    assert trace.time[trace.vout.argmin()] == pytest.approx(31e-6, abs=0.2e-6)


def test_feed_forward_that_carries_the_load_leaves_no_droop():
    # N D i_ff = 100 x 200 uA = 20 mA
    trace = dynamics.simulate(params(), loop(i_ff=200e-6, gm_ea=1e-15), [(30e-6, 5e-6)], 40e-6)
    assert trace.vout.max() - trace.vout.min() < 1e-3


def test_long_pulse_settles_at_the_model_mean_vout():
    trace = dynamics.simulate(params(), loop(), [(20e-6, 1.5e-3)], 1.5e-3, every=50)
    assert trace.vout[-1] == pytest.approx(model.mean_vout(params(), 20e-3).vout, abs=1e-3)
    assert trace.led[-1] == 1 and trace.led[0] == 0


def test_droop_does_not_depend_on_the_step():
    coarse = dynamics.simulate(params(), loop(), [(20e-6, 60e-6)], 100e-6, step=20e-9, every=1)
    fine = dynamics.simulate(params(), loop(), [(20e-6, 60e-6)], 100e-6, step=10e-9, every=2)
    assert coarse.vout.min() == pytest.approx(fine.vout.min(), abs=0.1e-3)
    assert coarse.vout[0] - coarse.vout.min() > 5e-3


@pytest.mark.parametrize("pulses", [[(10e-6, 0.0)], [(10e-6, 20e-6), (20e-6, 20e-6)], [(-1e-6, 5e-6)]])
def test_bad_pulses_fail(pulses):
    with pytest.raises(model.ModelError):
        dynamics.simulate(params(), loop(), pulses, 100e-6)


def test_bad_run_lengths_fail():
    with pytest.raises(model.ModelError):
        dynamics.simulate(params(), loop(), [(10e-6, 5e-6)], 10e-9)
    with pytest.raises(model.ModelError):
        dynamics.simulate(params(), loop(), [(10e-6, 5e-6)], 100e-6, step=0.0)


def test_pulse_order_does_not_matter():
    one = dynamics.simulate(params(), loop(), [(10e-6, 5e-6), (40e-6, 20e-6)], 80e-6)
    other = dynamics.simulate(params(), loop(), [(40e-6, 20e-6), (10e-6, 5e-6)], 80e-6)
    assert np.array_equal(one.vout, other.vout)


def test_higher_supply_is_never_worse():
    low = dynamics.simulate(replace(params(), vdd=2.6), loop(), [(20e-6, 60e-6)], 100e-6)
    high = dynamics.simulate(params(), loop(), [(20e-6, 60e-6)], 100e-6)
    assert high.vout.min() >= low.vout.min() - 1e-9
