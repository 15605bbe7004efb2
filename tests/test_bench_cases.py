import math

import numpy as np
import pytest

from opal_pump import bench_cases
from opal_pump.measure import MeasureError

STEP = 1e-9


def square(time, period, high, low=0.0, delay=0.0):
    """High for the second half of each period after `delay`, low before it."""
    phase = np.mod(time - delay, period) / period
    return np.where((time >= delay) & (phase >= 0.5), high, low)


def pump(first_peak=0.7, later_peak=1.2, current_peak=0.15):
    """Pump waveforms from 0 to 4 us: phase 2 (CFN high) from 1.5 to 2 us and from 2.5 to 3 us.
    VWELL sits under CFP by first_peak in the first phase 2 and by later_peak in the second."""
    time = np.arange(0, 4e-6 + STEP / 2, STEP)
    cfn = square(time, 1e-6, 3.3, delay=1e-6)
    cfp = cfn + 3.3
    first = (cfn > 1) & (time < 2.2e-6)
    second = (cfn > 1) & (time >= 2.2e-6) & (time < 3.2e-6)
    vwell = np.where(first, cfp - first_peak, np.where(second, cfp - later_peak, cfp + 0.2))
    current = np.where(first, current_peak, np.where(second, 2 * current_peak, 0.0))
    return {"time": time, "v(vdd)": np.full_like(time, 3.3), "v(cfn)": cfn, "v(cfp)": cfp, "v(xdut.vwell)": vwell,
            bench_cases.MT_CURRENT: current}


def test_first_phase2_finds_the_first_edge_after_the_start():
    vectors = pump()
    rise, fall = bench_cases.first_phase2(vectors["time"], vectors["v(cfn)"], 3.3, 0.0)
    assert rise == pytest.approx(1.5e-6, abs=2 * STEP)
    assert fall == pytest.approx(2.0e-6, abs=2 * STEP)
    rise, _ = bench_cases.first_phase2(vectors["time"], vectors["v(cfn)"], 3.3, 2.1e-6)
    assert rise == pytest.approx(2.5e-6, abs=2 * STEP)


def test_edge_figures_read_the_first_phase2_alone():
    out = bench_cases.edge_figures(pump(first_peak=0.7, later_peak=1.2, current_peak=0.15), 0.0)
    assert out["well_gap_first_edge_v"] == pytest.approx(0.7, abs=1e-9)
    assert out["imt_first_edge_ma"] == pytest.approx(150, abs=1e-6)
    assert out["first_edge_us"] == pytest.approx(1.5, abs=0.002)


def test_edge_figures_keep_the_sign_of_the_gap():
    # VWELL above CFP all through phase 2 gives a negative gap
    out = bench_cases.edge_figures(pump(first_peak=-0.4), 0.0)
    assert out["well_gap_first_edge_v"] == pytest.approx(-0.4, abs=1e-9)


def test_edge_figures_need_a_phase2():
    vectors = pump()
    vectors["v(cfn)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        bench_cases.edge_figures(vectors, 0.0)


def test_edge_figures_need_the_mt_current():
    vectors = pump()
    del vectors[bench_cases.MT_CURRENT]
    with pytest.raises(KeyError):
        bench_cases.edge_figures(vectors, 0.0)


def stress_case(first=1.0, second=0.5):
    """Two PMOS, each with one forward-biased spike on its source: `first` at 1 us on xa and
    `second` at 3 us on xb, and one NMOS whose source dips 0.2 V under its body at 2 us."""
    time = np.arange(0, 4e-6 + STEP / 2, STEP)
    well = np.full_like(time, 3.0)
    source_a = np.where(np.abs(time - 1e-6) < STEP / 2, 3.0 + first, 3.0)
    source_b = np.where(np.abs(time - 3e-6) < STEP / 2, 3.0 + second, 3.0)
    vectors = {"time": time, "v(w)": well, "v(sa)": source_a, "v(sb)": source_b, "v(g)": np.full_like(time, 1.0),
               "v(d)": np.full_like(time, 0.5), "v(sn)": np.where(np.abs(time - 2e-6) < STEP / 2, -0.2, 0.0)}
    devices = [("xa", "p", "d", "g", "sa", "w"), ("xb", "p", "d", "g", "sb", "w"), ("xn", "n", "d", "g", "sn", "0")]
    return vectors, devices


@pytest.mark.parametrize("first, second, device, when", [(1.0, 0.5, "xa", 1e-6), (0.5, 1.0, "xb", 3e-6)])
def test_stress_picks_the_worst_device_and_its_time(first, second, device, when):
    vectors, devices = stress_case(first, second)
    out, worst = bench_cases.stress(vectors, devices, 0.0, 4e-6)
    assert out["body_fwd_max_v"] == pytest.approx(1.0)
    assert worst["body"][1] == device
    assert worst["body"][2] == pytest.approx(when, abs=STEP / 2)
    # gate 1 V, drain 0.5 V, source 3 to 4 V
    assert out["vgs_max_v"] == pytest.approx(3.0)
    assert out["vds_max_v"] == pytest.approx(3.5)
    assert out["nmos_fwd_max_v"] == pytest.approx(0.2)
    assert worst["nbody"][1] == "xn"
    assert worst["nbody"][2] == pytest.approx(2e-6, abs=STEP / 2)


def test_stress_reads_its_window_alone():
    vectors, devices = stress_case(1.0, 0.5)
    out, worst = bench_cases.stress(vectors, devices, 2e-6, 4e-6)
    assert out["body_fwd_max_v"] == pytest.approx(0.5)
    assert worst["body"][1] == "xb"


def test_stress_refuses_a_window_outside_the_run_or_a_missing_net():
    vectors, devices = stress_case()
    with pytest.raises(MeasureError):
        bench_cases.stress(vectors, devices, 3e-6, 5e-6)
    del vectors["v(sb)"]
    with pytest.raises(MeasureError):
        bench_cases.stress(vectors, devices, 0.0, 4e-6)


def test_well_margin_is_taken_from_the_higher_of_vout_and_vdd():
    time = np.linspace(0, 10e-6, 1001)
    vout = 4.75 - 0.2e6 * time
    vdd = np.full_like(time, 3.3)
    vwell = np.full_like(time, 4.0)
    vectors = {"time": time, "v(vout)": vout, "v(vdd)": vdd, "v(xdut.vwell)": vwell}
    # VOUT 4.75 V at the start stands 0.75 V over VWELL
    assert bench_cases.well_margin(vectors, 0.0, 10e-6) == pytest.approx(-0.75)
    # after 6 us VOUT is 3.55 V
    assert bench_cases.well_margin(vectors, 6e-6, 10e-6) == pytest.approx(0.45)
    vectors["v(xdut.vwell)"] = np.full_like(time, 3.0)
    assert bench_cases.well_margin(vectors, 9e-6, 10e-6) == pytest.approx(-0.3)


@pytest.mark.parametrize("low, high", [(0.2, 0.9), (0.9, 0.2)])
def test_worst_of_takes_the_larger_of_two_runs(low, high):
    figures = {}
    for prefix, value in (("a_", low), ("b_", high)):
        figures |= {f"{prefix}body_fwd_max_v": value, f"{prefix}vgs_max_v": 5 + value, f"{prefix}vds_max_v": 7 - value,
                    f"{prefix}nmos_fwd_max_v": 1 - value}
    worst = bench_cases.worst_of(figures, ["a_", "b_"])
    assert worst["body_fwd_max_v"] == pytest.approx(0.9)
    assert worst["nmos_fwd_max_v"] == pytest.approx(0.8)
    assert worst["vgs_max_v"] == pytest.approx(5.9)
    assert worst["vds_max_v"] == pytest.approx(6.8)
    del figures["b_vgs_max_v"]
    with pytest.raises(KeyError):
        bench_cases.worst_of(figures, ["a_", "b_"])


def test_decay_time_of_the_bench_load():
    tau = 1.25 * bench_cases.LOAD_OHMS * bench_cases.C_OUT
    assert bench_cases.decay_time(math.e * 3.0, 3.0) == pytest.approx(tau + 2e-6)
    assert bench_cases.decay_time(4.8, 2.8) > bench_cases.decay_time(4.8, 3.4)


def test_timeline_charges_vout_only_when_asked():
    assert bench_cases.timeline(10e-6)["v_charge"] == 0.0
    charged = bench_cases.timeline(10e-6, 4.75, t_en_off=5e-6)
    assert charged["v_charge"] == pytest.approx(4.75 + bench_cases.CHARGER_DROP)
    assert charged["t_en_off"] == 5e-6 and charged["t_end"] == 10e-6


def test_first_edges_keeps_the_first_of_each():
    text = "pre 9502.500\nclkp 12002.500\nclkp 13002.500\nready 40000.0\n"
    edges = bench_cases.first_edges(text)
    assert edges == {"pre": pytest.approx(9.5025e-6), "clkp": pytest.approx(12.0025e-6), "ready": pytest.approx(40e-6)}
    assert bench_cases.edge(edges, "clkp") == pytest.approx(12.0025e-6)
    with pytest.raises(bench_cases.CaseError):
        bench_cases.edge(bench_cases.first_edges("clkp 100.0\n"), "pre")
    with pytest.raises(bench_cases.CaseError):
        bench_cases.first_edges("pre nine\n")


def test_sequencer_probe_on_the_rtl(tmp_path):
    first = bench_cases.sequencer_times(tmp_path, 0.2e-6)
    pre = bench_cases.edge(first, "pre")
    # two synchroniser stages and OFF take at least three clock edges after EN
    assert pre > 0.2e-6 + 1e-6
    with_pre_ok = bench_cases.sequencer_times(tmp_path, 0.2e-6, pre_ok_at=pre + 1e-6)
    assert bench_cases.edge(with_pre_ok, "clkp") > pre + 1e-6


def record_run(iled_level=19.5e-3):
    time = np.arange(0, bench_cases.RECORD_END + 10e-9, 10e-9)
    en = np.where((time >= 12e-6) & ((time < 100e-6) | (time >= 120e-6)), 1.8, 0.0)
    ready = np.where(time >= 155e-6, 1.8, 0.0)
    led_on = np.where((time >= 125e-6) & (time < 185e-6), 1.8, 0.0)
    iled = np.where((time >= 155e-6) & (time < 185e-6), iled_level, 0.0)
    cfn = np.where(time >= 130e-6, square(time, 1e-6, 3.3, delay=129.9e-6), 0.0)
    vectors = {"time": time, "v(en)": en, "v(ready)": ready, "v(led_on)": led_on, "i(vled_drop)": iled,
               "v(vout)": np.full_like(time, 4.75), "v(vdd)": np.full_like(time, 3.3), "v(cfn)": cfn,
               "v(cfp)": cfn + 3.3, "v(xdut.vwell)": cfn + 3.4, bench_cases.MT_CURRENT: cfn * 0.01,
               "v(a)": np.full_like(time, 4.75), "v(b)": np.full_like(time, 4.8)}
    return vectors, [("xdut.xm1", "p", "a", "0", "a", "b"), ("xdut.xm2", "n", "a", "0", "0", "0")]


def test_record_figures_of_the_first_pulse():
    out, worst = bench_cases.record_figures(*record_run(19.5e-3))
    assert out["iled_first_pulse_ma"] == pytest.approx(19.5, rel=1e-6)
    assert out["iled_first_pulse_err_pct"] == pytest.approx(2.5, rel=1e-4)
    assert out["ready_after_enable_us"] == pytest.approx(35.0, abs=0.02)
    assert out["first_edge_us"] == pytest.approx(130.4, abs=0.02)
    assert out["well_gap_first_edge_v"] == pytest.approx(-0.1)
    assert out["body_fwd_max_v"] == pytest.approx(-0.05)
    assert worst["vgs"][0] == pytest.approx(4.75)


def test_record_figures_count_an_error_above_target():
    out, _ = bench_cases.record_figures(*record_run(21.2e-3))
    assert out["iled_first_pulse_err_pct"] == pytest.approx(6.0, rel=1e-4)


def test_record_figures_need_ready():
    vectors, devices = record_run()
    vectors["v(ready)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        bench_cases.record_figures(vectors, devices)


def top_blocks():
    from opal_pump.flatten import read_subcircuits
    _, lines = read_subcircuits([bench_cases.ROOT / "spice" / "opal_pump.spice"])["opal_pump"]
    return [words[0].lower() for words in lines if words[-1].lower().startswith("opal_") and words[-1].lower() != "opal_ctrl"]


def test_covered_needs_a_device_in_every_block():
    blocks = top_blocks()
    assert "xbandgap" in blocks and "xpump" in blocks
    devices = [(f"xdut.{name}.xm1", "p", "a", "b", "c", "d") for name in blocks]
    assert bench_cases.covered(devices) == devices
    with pytest.raises(bench_cases.CaseError, match="xbandgap"):
        bench_cases.covered([device for device in devices if not device[0].startswith("xdut.xbandgap.")])


def record_result(iled_err=2.0, body=0.2):
    figures = {key: 1.0 for key, _, _, _ in bench_cases.RECORD_ROWS}
    figures |= {"iled_first_pulse_err_pct": iled_err, "body_fwd_max_v": body, "vgs_max_v": 5.0, "vds_max_v": 7.0}
    worst = {kind: {"value": 0.1, "device": "xdut.xpump.xmt_1", "us": 130.0} for kind in ("vgs", "vds", "body")}
    return {"corner": "tt", "codes": {"ref_code": 8, "led_code": 7}, "figures": figures, "worst": worst}


@pytest.mark.parametrize("iled_err, body, met", [(2.0, 0.2, True), (5.5, 0.2, False), (2.0, 0.31, False)])
def test_write_record_judges_each_limit(tmp_path, iled_err, body, met):
    import json
    (tmp_path / "reenable_record.json").write_text(json.dumps(record_result(iled_err, body)))
    doc = tmp_path / "reenable.md"
    assert bench_cases.write_record(tmp_path, doc) is met
    text = doc.read_text()
    assert "TRIM_LED 7" in text
    assert ("missed" in text) is not met


def test_write_record_of_a_run_that_gave_nothing(tmp_path):
    (tmp_path / "command.log").write_text("trim done\nSimulationError: ngspice exited 1\n")
    doc = tmp_path / "reenable.md"
    assert bench_cases.write_record(tmp_path, doc) is False
    assert "SimulationError: ngspice exited 1" in doc.read_text()


@pytest.mark.parametrize("when, offset", [(18.0025e-6, 0.0), (18.0125e-6, 10e-9), (17.9925e-6, -10e-9),
                                          (18.2025e-6, 200e-9), (18.3025e-6, -200e-9)])
def test_clock_offset_from_the_nearest_rising_edge(when, offset):
    assert bench_cases.clock_offset(when) == pytest.approx(offset, abs=1e-12)


def open_led_run(bump_at=50e-6, dip_at=135e-6, end=140.25e-6):
    """READY at 30 us, LED_ON from 30.25 to 130.25 us, VOUT at 4.75 V with one 4.80 V bump and one
    4.70 V dip, a 5 V spike at 10 us ahead of LED_ON, OV high from 60 to 62 us, 20 mA of LED current
    at 20 us only, and a PMOS whose source passes its well by 0.25 V at 70 us."""
    time = np.arange(0, end + 5e-9, 10e-9)
    near = lambda at: np.abs(time - at) < 5e-9
    vout = np.full_like(time, 4.75)
    vout[near(bump_at)] = 4.80
    vout[near(dip_at)] = 4.70
    vout[near(10e-6)] = 5.0
    vectors = {"time": time, "v(vout)": vout, "v(vdd)": np.full_like(time, 3.6),
               "v(ready)": np.where(time >= 30e-6, 1.98, 0.0),
               "v(led_on)": np.where((time >= 30.25e-6) & (time < 130.25e-6), 1.98, 0.0),
               "v(xdut.xgate.ov)": np.where((time >= 60e-6) & (time < 62e-6), 3.6, 0.0),
               "i(vled_drop)": np.where(near(20e-6), 0.02, 0.0),
               "v(a)": np.where(near(70e-6), 4.0, 3.75), "v(w)": np.full_like(time, 3.75)}
    return vectors, [("xdut.xm1", "p", "a", "0", "a", "w"), ("xdut.xm2", "n", "w", "0", "0", "0")]


@pytest.mark.parametrize("bump_at, dip_at", [(50e-6, 135e-6), (135e-6, 50e-6)])
def test_open_led_figures_read_the_pulse_and_the_time_after_it(bump_at, dip_at):
    out, worst = bench_cases.open_led_figures(*open_led_run(bump_at, dip_at))
    # the 5 V spike and the LED current come before LED_ON, so they are left out
    assert out["vout_max_v"] == pytest.approx(4.80)
    assert out["vout_min_v"] == pytest.approx(4.70)
    assert out["iled_max_ma"] == pytest.approx(0.0)
    assert out["pulse_us"] == pytest.approx(100.0, abs=0.02)
    assert out["over_voltage_us"] == pytest.approx(2.0, abs=0.02)
    assert out["body_fwd_max_v"] == pytest.approx(0.25)
    assert worst["body"][2] == pytest.approx(70e-6, abs=10e-9)


def test_open_led_figures_refuse_a_short_run_or_a_pulse_before_ready():
    with pytest.raises(bench_cases.CaseError):
        bench_cases.open_led_figures(*open_led_run(end=135e-6))
    vectors, devices = open_led_run()
    vectors["v(ready)"] = np.where(vectors["time"] >= 31e-6, 1.98, 0.0)
    with pytest.raises(bench_cases.CaseError):
        bench_cases.open_led_figures(vectors, devices)


def test_open_led_figures_need_the_comparator_and_led_on():
    vectors, devices = open_led_run()
    del vectors["v(xdut.xgate.ov)"]
    with pytest.raises(KeyError):
        bench_cases.open_led_figures(vectors, devices)
    vectors, devices = open_led_run()
    vectors["v(led_on)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        bench_cases.open_led_figures(vectors, devices)


def reenable_pulse_run(led_after_ready=15e-6, dips=((60e-6, 4.70), (52e-6, 4.72)), end=70e-6, ov_at_led_on=False):
    """EN at 1 us, READY at 34 us, LED_ON from 34 + led_after_ready for 20 us. VOUT sits at 4.83 V
    before the pulse (a 4.90 V spike at 20 us comes before the settled window), 4.78 V during it,
    with the dips given; VEA is 0.3 V until 1 us after LED_ON and the LED carries 19 mA."""
    time = np.arange(0, end + 5e-9, 10e-9)
    near = lambda at: np.abs(time - at) < 5e-9
    t_on = 34e-6 + led_after_ready
    on = (time >= t_on) & (time < t_on + 20e-6)
    vout = np.where(time >= t_on, 4.78, 4.83)
    vout[near(20e-6)] = 4.90
    for at, low in dips:
        vout[near(at)] = low
    vectors = {"time": time, "v(vout)": vout, "v(vdd)": np.full_like(time, 3.6),
               "v(en)": np.where(time >= 1e-6, 1.98, 0.0), "v(ready)": np.where(time >= 34e-6, 1.98, 0.0),
               "v(led_on)": np.where(on, 1.98, 0.0), "v(xdut.vea)": np.where(time >= t_on + 1e-6, 0.8, 0.3),
               "v(xdut.xgate.ov)": np.full_like(time, 3.6 if ov_at_led_on else 0.0),
               "i(vled_drop)": np.where(on, 0.019, 0.0),
               "v(a)": np.where(near(40e-6), 4.0, 3.75), "v(w)": np.full_like(time, 3.75)}
    return vectors, [("xdut.xm1", "p", "a", "0", "a", "w"), ("xdut.xm2", "n", "w", "0", "0", "0")]


@pytest.mark.parametrize("dips", [((60e-6, 4.70), (52e-6, 4.72)), ((60e-6, 4.72), (52e-6, 4.70))])
def test_reenable_pulse_figures_read_the_droop_from_the_window_before_the_pulse(dips):
    out, worst = bench_cases.reenable_pulse_figures(*reenable_pulse_run(dips=dips))
    assert out["vout_0ma_v"] == pytest.approx(4.83, abs=1e-6)
    assert out["droop_mv"] == pytest.approx(130.0, abs=1e-3)
    assert out["vea_at_led_on_v"] == pytest.approx(0.3, abs=1e-6)
    assert out["over_voltage_at_led_on"] == 0.0
    assert out["iled_end_err_pct"] == pytest.approx(5.0, rel=1e-3)
    assert out["body_fwd_max_v"] == pytest.approx(0.25)
    assert worst["body"][2] == pytest.approx(40e-6, abs=10e-9)


def test_reenable_pulse_figures_see_the_comparator_and_a_dip_after_the_span():
    out, _ = bench_cases.reenable_pulse_figures(*reenable_pulse_run(dips=((69.5e-6, 4.60),), ov_at_led_on=True))
    # the dip comes 20.5 us after LED_ON, past the droop's span
    assert out["droop_mv"] == pytest.approx(50.0, abs=1e-3)
    assert out["over_voltage_at_led_on"] == 1.0


def test_reenable_pulse_figures_refuse_a_pulse_at_the_wrong_time_or_a_short_run():
    with pytest.raises(bench_cases.CaseError):
        bench_cases.reenable_pulse_figures(*reenable_pulse_run(led_after_ready=10e-6))
    with pytest.raises(MeasureError):
        bench_cases.reenable_pulse_figures(*reenable_pulse_run(end=65e-6))
    vectors, devices = reenable_pulse_run()
    del vectors["v(xdut.vea)"]
    with pytest.raises(KeyError):
        bench_cases.reenable_pulse_figures(vectors, devices)


def test_charge_voltage_scales_the_drop_with_absolute_temperature():
    assert bench_cases.charge_voltage(4.82, 27.0) == pytest.approx(4.82 + bench_cases.CHARGER_DROP)
    assert bench_cases.charge_voltage(4.82, 85.0) - 4.82 == pytest.approx(bench_cases.CHARGER_DROP * 358.15 / 300.15)
