import pytest

from opal_pump.trim import RangeError, TrimDesign, pick_code, trim

DESIGN = TrimDesign(vref_target=1.2, vref_step=0.006, led_ratio=1.027)


def part(vref_offset, led_gain, step=0.006, ratio=1.027):
    """A synthetic part: VREF linear in its code, ILED geometric in its code and scaled by VREF."""
    def read_vref(code):
        return 1.2 + vref_offset + step * (code - 8)

    def read_iled(ref_code, led_code):
        return 20e-3 * led_gain * ratio ** (led_code - 8) * read_vref(ref_code) / 1.2

    return read_vref, read_iled


@pytest.mark.parametrize("offset, code", [(0.0, 8), (0.018, 5), (-0.018, 11), (0.0031, 7)])
def test_ref_code_known_answer(offset, code):
    result = trim(*part(offset, 1.0), DESIGN)
    assert result["ref_code"] == code
    assert abs(result["vref"] - 1.2) <= 0.003 + 1e-12
    assert result["vref_mid"] == pytest.approx(1.2 + offset)


@pytest.mark.parametrize("gain, code", [(1.0, 8), (1.08, 5), (0.92, 11)])
def test_led_code_known_answer(gain, code):
    result = trim(*part(0.0, gain), DESIGN)
    assert result["led_code"] == code
    assert result["iled"] == pytest.approx(20e-3, rel=0.014)


def test_a_wrong_step_sign_is_still_found_by_the_search():
    read_vref, read_iled = part(0.012, 1.0, step=-0.006)
    result = trim(read_vref, read_iled, DESIGN)
    assert result["ref_code"] == 10


def test_code_at_an_end_is_a_range_failure():
    with pytest.raises(RangeError):
        trim(*part(0.06, 1.0), DESIGN)
    with pytest.raises(RangeError):
        trim(*part(0.0, 0.7), DESIGN)


def test_pick_code_rejects_dead_reading():
    with pytest.raises(RangeError):
        trim(*part(0.0, 0.0), DESIGN)
    with pytest.raises(RangeError):
        pick_code(lambda code: 1.0 + code, 30.0, 8)
