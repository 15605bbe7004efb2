import cmath
import math

import numpy as np
import pytest

from opal_pump import dynamics, model, model_records as records
from opal_pump.trim import ILED_TARGET

PARAMS = dict(vdd=3.3, vref=1.222, vref_step=0.0073, divider=3.887, i_divider=0.2e-3, offset=1e-3, gain=340.0,
              vea_max=2.5, gm_vi=0.59e-3, vea_zero=0.57, ratio=194.0, duty=0.43, r_phase1=2.4, r_phase2=3.8,
              vref_noise=236e-6)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# run logs

def test_figures_are_read_and_other_lines_skipped(tmp_path):
    log = write(tmp_path / "command.log", "ref_code = 8\n* a comment = 3\nvea_max_v = 2.52643\n"
                "ea_gm               =  1.795483e-05\nmodel bench failed: VOUT moves\n")
    assert records.read_figures(log) == {"ref_code": 8.0, "vea_max_v": 2.52643}


@pytest.mark.parametrize("line", ["ea_sink_ua = \n", "param_gain = abc\n", "param_gain = nan\n"])
def test_garbled_figure_fails(tmp_path, line):
    with pytest.raises(records.RecordError):
        records.read_figures(write(tmp_path / "run.log", "ea_gm_ua_per_v = 17.9\n" + line))


def test_missing_log_and_missing_figure_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_figures(tmp_path / "none.log")
    with pytest.raises(records.RecordError):
        records.need({"a": 1.0}, "a", "b")


def test_bench_failure_line(tmp_path):
    log = write(tmp_path / "command.log", "ref_code = 8\nmodel bench failed: the clocked pump had not settled\n")
    assert records.bench_failure(log) == "model bench failed: the clocked pump had not settled"
    assert records.bench_failure(write(tmp_path / "ok.log", "ref_code = 8\n")) is None
    assert "missing" in records.bench_failure(tmp_path / "none.log")


def test_model_parameters_from_the_bench_lines():
    found = {f"param_{name}": value for name, value in PARAMS.items()} | {"vout_model_v": 4.75}
    assert records.model_parameters(found) == model.Parameters(**PARAMS)
    with pytest.raises(records.RecordError):
        records.model_parameters({"vout_model_v": 4.75})
    del found["param_gain"]
    with pytest.raises(model.ModelError):
        records.model_parameters(found)


# error amplifier network

def network_admittance(frequency, g=5e-8, rz=1.2e6, cz=66e-12, cp=0.6e-12):
    w = 2 * math.pi * frequency
    return frequency, g + 1j * w * cz / (1 + 1j * w * rz * cz) + 1j * w * cp


def test_network_is_recovered_from_three_admittances():
    g, rz, cz, cp = records.type_two_network(network_admittance(0.1), network_admittance(2e3),
                                             network_admittance(20e6))
    assert g == pytest.approx(5e-8, rel=1e-3)
    assert rz == pytest.approx(1.2e6, rel=1e-3)
    assert cz == pytest.approx(66e-12, rel=1e-3)
    assert cp == pytest.approx(0.6e-12, rel=1e-3)


def test_network_with_rz_and_cz_swapped_in_size():
    g, rz, cz, cp = records.type_two_network(*(network_admittance(f, rz=0.6e6, cz=132e-12) for f in (0.1, 2e3, 20e6)))
    assert (rz, cz) == (pytest.approx(0.6e6, rel=1e-3), pytest.approx(132e-12, rel=1e-3))


def test_network_rejects_bad_points():
    points = [network_admittance(f) for f in (0.1, 2e3, 20e6)]
    with pytest.raises(records.RecordError):
        records.type_two_network(points[1], points[0], points[2])
    with pytest.raises(records.RecordError):
        records.type_two_network(points[0], (2e3, points[1][1].conjugate()), points[2])
    with pytest.raises(records.RecordError):
        records.type_two_network((0.1, complex(-5e-8, 0)), points[1], points[2])


def deck_figures():
    amplifier = {"ea_gm_ua_per_v": 17.95, "ea_source_ua": 2.3, "ea_sink_ua": 1.1}
    for key, (frequency, suffix) in records.ADMITTANCE.items():
        value = network_admittance(frequency)[1]
        amplifier[f"ea_y_re_{suffix}"], amplifier[f"ea_y_im_{suffix}"] = value.real, value.imag
    return amplifier, {"ff_ictrl_mid_ua": 123.5, "ff_ictrl_low_ua": 123.7}


def test_loop_parameters_from_the_decks():
    loop, conductance = records.loop_parameters(*deck_figures())
    assert loop.gm_ea == pytest.approx(17.95e-6)
    assert (loop.i_source, loop.i_sink) == (pytest.approx(2.3e-6), pytest.approx(1.1e-6))
    assert loop.i_ff == pytest.approx(123.5e-6)
    assert loop.rz == pytest.approx(1.2e6, rel=1e-3)
    assert conductance == pytest.approx(5e-8, rel=1e-3)


def test_loop_parameters_need_every_figure():
    amplifier, feed_forward = deck_figures()
    del amplifier["ea_y_im_2khz"]
    with pytest.raises(records.RecordError):
        records.loop_parameters(amplifier, feed_forward)
    with pytest.raises(records.RecordError):
        records.loop_parameters(deck_figures()[0], {})


# trim seeds

def seed_log(ref_code=8, led_code=10, iled_trim=20.1, corners=(20.2, 20.3, 19.9, 20.0), vref=1.2205):
    names = dict(zip(records.LED_CORNERS, corners))
    return {"ref_code": ref_code, "led_code": led_code, "vref_untrimmed_v": vref,
            "vref_trimmed_v": vref + 0.0073 * (ref_code - 8), "iled_trim_ma": iled_trim,
            "iled_untrimmed_ma": iled_trim / 1.035 ** (led_code - 8)} | names


def test_seed_figures():
    seed = records.seed_figures(seed_log())
    assert (seed["ref_code"], seed["led_code"]) == (8, 10)
    assert seed["iled_trim"] == pytest.approx(20.1e-3)
    assert seed["carry"] == pytest.approx((20.2 / 20.1, 20.3 / 20.1, 19.9 / 20.1, 20.0 / 20.1))


def test_seed_figures_fail_on_missing_or_wrong_figures():
    found = seed_log()
    del found["iled_48925_40_ma"]
    with pytest.raises(records.RecordError):
        records.seed_figures(found)
    with pytest.raises(records.RecordError):
        records.seed_figures(seed_log(iled_trim=-20.1))


def test_ladder_steps_from_seeds_either_side_of_mid_code():
    seeds = [records.seed_figures(seed_log(ref_code=code, led_code=led)) for code, led in ((10, 9), (5, 6), (8, 8))]
    assert records.ref_step(seeds) == pytest.approx(7.3e-3)
    assert records.led_ratio(seeds) == pytest.approx(1.035, rel=1e-9)
    falling = [dict(seed, vref_trimmed=seed["vref_mid"] - (seed["vref_trimmed"] - seed["vref_mid"])) for seed in seeds]
    assert records.ref_step(falling) == pytest.approx(-7.3e-3)


def test_ladder_steps_need_a_seed_off_mid_code():
    seeds = [records.seed_figures(seed_log(ref_code=8, led_code=8))]
    with pytest.raises(records.RecordError):
        records.ref_step(seeds)
    with pytest.raises(records.RecordError):
        records.led_ratio(seeds)


def test_current_is_brought_back_to_mid_code():
    seeds = [records.seed_figures(seed_log(led_code=10)), records.seed_figures(seed_log(led_code=5))]
    back = records.with_mid_current(seeds, 1.035)
    assert back[0]["iled_mid"] == pytest.approx(20.1e-3 / 1.035 ** 2)
    assert back[1]["iled_mid"] == pytest.approx(20.1e-3 * 1.035 ** 3)


def test_trim_runs_are_in_sample_order(tmp_path):
    for name in ("tt", "tt_sample_2", "tt_sample_10", "tt_sample_1", "slow_cold_sample_1"):
        write(tmp_path / "spec" / "trim" / name / "command.log", "")
    nominal, samples = records.trim_runs(tmp_path, "tt")
    assert nominal.parent.name == "tt"
    assert [path.parent.name for path in samples] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_spread_fit():
    seeds = [{"vref_mid": vref, "iled_mid": iled} for vref, iled in ((1.0, 2.0), (2.0, 4.0), (3.0, 6.0))]
    mean, covariance = records.fit_spread(seeds)
    assert mean == pytest.approx([2.0, 4.0])
    assert covariance == pytest.approx(np.array([[1.0, 2.0], [2.0, 4.0]]))
    with pytest.raises(records.RecordError):
        records.fit_spread(seeds[:2])


def test_part_ladders():
    part = records.Part(1.2, 18e-3, 7.3e-3, 1.035)
    assert part.read_vref(10) == pytest.approx(1.2146)
    assert part.read_vref(6) == pytest.approx(1.1854)
    assert part.read_iled(3, 10) == pytest.approx(18e-3 * 1.035 ** 2)
    assert part.read_iled(12, 10) == part.read_iled(3, 10)


def seeds_at(vref, iled, carry, count=5):
    """Seeds with a tiny spread around one part."""
    return [{"vref_mid": vref + 1e-7 * index, "iled_mid": iled * (1 + 1e-7 * index), "carry": carry}
            for index in range(count)]


def test_yield_of_a_part_12_percent_high():
    result = records.trim_yield(seeds_at(1.222, 22.4e-3, (1.0, 1.0, 1.0, 1.0)), 7.3e-3, 1.035, None, parts=50)
    found = result["yield"]
    assert found["before trim, 27 C"]["led"] == 0.0 and found["before trim, 27 C"]["vout"] == 1.0
    assert found["after trim, 27 C"]["led"] == 1.0 and found["after trim, 27 C"]["led_stretch"] == 1.0
    # no model at the corner: VOUT there fails
    assert found["after trim, corner"]["vout"] == 0.0 and found["after trim, corner"]["led"] == 1.0
    assert result["range_failures"] == 0


@pytest.mark.parametrize("carry", [(1.0, 1.06, 1.0, 1.0), (1.06, 1.0, 1.0, 1.0), (1.0, 1.0, 1.0, 0.94)])
def test_yield_judges_the_worst_corner_in_any_order(carry):
    result = records.trim_yield(seeds_at(1.222, 20e-3, carry), 7.3e-3, 1.035, None, parts=20)
    assert result["yield"]["after trim, corner"]["led"] == 0.0
    assert result["yield"]["after trim, 27 C"]["led"] == 1.0
    assert result["led_worst"] == pytest.approx(0.06, abs=1e-4)


def test_part_at_a_range_end_fails_after_trim():
    # 13.6 mA needs 11 codes up from mid, past code 15
    result = records.trim_yield(seeds_at(1.222, 13.6e-3, (1.0,) * 4), 7.3e-3, 1.035, None, parts=20)
    assert result["range_failures"] == 20
    assert result["yield"]["after trim, 27 C"] == dict.fromkeys(records.TESTS, 0.0)
    # VREF 60 mV low: 8 codes up, past code 15
    result = records.trim_yield(seeds_at(1.162, 20e-3, (1.0,) * 4), 7.3e-3, 1.035, None, parts=20)
    assert result["range_failures"] == 20


def test_vout_yield_at_the_corner_uses_the_model():
    params = model.Parameters(**PARAMS)
    carrier = records.vout_carrier(params, {"vref_trimmed": 1.222})
    result = records.trim_yield(seeds_at(1.222, 20e-3, (1.0,) * 4), 7.3e-3, 1.035, carrier, parts=20)
    assert result["yield"]["after trim, corner"]["vout"] == 1.0
    low, high = result["vout_extremes"]
    assert low == pytest.approx(model.mean_vout(params, ILED_TARGET).vout, abs=1e-3)
    assert high == pytest.approx(model.mean_vout(params, 0.0).vout, abs=1e-3)


def test_vout_carrier_moves_vref_by_the_nominal_ratio():
    params = model.Parameters(**PARAMS)
    carrier = records.vout_carrier(params, {"vref_trimmed": 1.222 * 1.01})
    moved = carrier(1.222)
    assert moved[1] == pytest.approx(model.mean_vout(params, ILED_TARGET).vout - 3.887 * 1.222 * (1 - 1 / 1.01),
                                     abs=1e-4)
    with pytest.raises(records.RecordError):
        records.vout_carrier(params, {"vref_trimmed": math.nan})


# pulses

def pulse_trace(drops, period=200e-6, width=60e-6, level=4.75):
    time = np.arange(0, period * len(drops) + 100e-6, 0.1e-6)
    vout = np.full_like(time, level)
    starts = []
    for index, drop in enumerate(drops):
        start = 50e-6 + index * period
        starts.append(start)
        during = (time >= start) & (time <= start + width)
        vout[during] = level - drop * np.sin(np.pi * (time[during] - start) / width)
    return time, vout, starts


def test_pulse_figures_known_droops_in_either_order():
    time, vout, starts = pulse_trace([0.050, 0.030])
    found = records.pulse_figures(time, vout, starts, 60e-6)
    assert found["droop"] == pytest.approx([0.050, 0.030], abs=1e-5)
    assert found["before"] == pytest.approx([4.75, 4.75])
    time, vout, starts = pulse_trace([0.030, 0.050])
    assert records.pulse_figures(time, vout, starts, 60e-6)["droop"] == pytest.approx([0.030, 0.050], abs=1e-5)


def test_pulse_figures_fail_on_bad_traces():
    time, vout, starts = pulse_trace([0.05])
    with pytest.raises(records.RecordError):
        records.pulse_figures(time, vout, [10e-6], 60e-6)
    with pytest.raises(records.RecordError):
        records.pulse_figures(time, vout[:-1], starts, 60e-6)
    broken = vout.copy()
    broken[5] = math.nan
    with pytest.raises(records.RecordError):
        records.pulse_figures(time, broken, starts, 60e-6)


def test_train_summary():
    found = {"before": np.array([4.75, 4.76, 4.755]), "droop": np.array([0.04, 0.05, 0.045])}
    summary = records.train_summary(found)
    assert summary["before_shift"] == pytest.approx(0.005)
    assert summary["droop_shift"] == pytest.approx(0.005)
    assert summary["droop_spread"] == pytest.approx(0.01)
    assert (summary["droop_min"], summary["droop_max"]) == (pytest.approx(0.04), pytest.approx(0.05))
    assert summary["settled_pulse"] == 3
    with pytest.raises(records.RecordError):
        records.train_summary({"before": np.array([4.75]), "droop": np.array([0.04])})


def test_settled_pulse():
    assert records.settled_pulse(np.array([4.75, 4.755, 4.7600, 4.76005, 4.76])) == 3
    assert records.settled_pulse(np.array([4.76, 4.755, 4.7600, 4.76005, 4.76])) == 3
    assert records.settled_pulse(np.array([4.76, 4.76, 4.76])) == 1
    assert records.settled_pulse(np.array([4.76, 4.76, 4.77])) == 3


def test_single_pulse_on_the_dynamic_model():
    params = model.Parameters(**PARAMS)
    loop = dynamics.Loop(gm_ea=18e-6, i_source=2.3e-6, i_sink=2.3e-6, rz=1.2e6, cz=66e-12, cp=0.6e-12, i_ff=120e-6)
    found = records.single_pulse(params, loop)
    assert 5e-3 < found["droop"] < 150e-3
    assert found["before"] - found["lowest"] == pytest.approx(found["droop"])


# transistor figures from the documents

README = "| VOUT droop, 0 to 20 mA | top | 150 mV | 114 mV | fast_hot | met |\n"
DATASHEET = "| VOUT at 0 mA / 20 mA (mean) | 4.813 / 4.742 | V |\n| VOUT droop on the 20 mA pulse | 89 | mV |\n"


def test_transistor_figures_are_read():
    assert records.typical_droop(DATASHEET) == {"tt": 89.0}
    assert records.worst_droop(README) == {"fast_hot": 114.0}
    assert records.transistor_levels(DATASHEET) == (4.813, 4.742)


def test_transistor_figures_missing_fail():
    with pytest.raises(records.RecordError):
        records.worst_droop("")
    with pytest.raises(records.RecordError):
        records.typical_droop("| VOUT droop on the 20 mA pulse | n/a | mV |\n")
    with pytest.raises(records.RecordError):
        records.transistor_levels("")


# the record

def test_record_of_missing_runs_lists_failures(tmp_path):
    readme = write(tmp_path / "README.md", README)
    datasheet = write(tmp_path / "datasheet.md", DATASHEET)
    output = tmp_path / "model_records.md"
    failures = records.write(tmp_path / "records", output, readme=readme, datasheet=datasheet)
    text = output.read_text()
    assert failures
    assert any("model bench at tt" in line for line in failures)
    assert any("trim runs at fast_hot" in line for line in failures)
    assert "**failed**" in text and "## Failures" in text
    assert "Every run and every figure of this record was made" not in text


def test_signoff_complaints_skip_cell_names(tmp_path):
    log = write(tmp_path / "model.log", "Not a sign-off. Schematic of opal_error_amp\n"
                "dyn_ea tt: the measure ea_sink_a found nothing\nrow model_agreement, missed on the schematic\n"
                "row iled_trimmed, met on the schematic\n")
    assert records.signoff_complaints(log) == ["dyn_ea tt: the measure ea_sink_a found nothing",
                                               "row model_agreement, missed on the schematic"]
    assert records.signoff_complaints(tmp_path / "none.log") == [f"{tmp_path / 'none.log'} is missing"]


def test_period_labels():
    assert records.period_label(1e-3) == "1 ms"
    assert records.period_label(150e-6) == "150 us"


def test_main_needs_two_arguments():
    with pytest.raises(SystemExit):
        records.main(["build/records"])
