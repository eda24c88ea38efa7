# ============================================================================
# test_linearity.py  decision levels, INL and DNL, known answers
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from nyala_slope import linearity  # noqa: E402


def convert(levels, steps=None):
    """Conversions of an ADC whose decision level c is levels[c] LSB.

    The column trips at the first code whose level lies above the step, and
    the counter holds the codes before it.
    """
    steps = steps or linearity.sweep_steps()
    return [(step, next((code - 1 for code in range(1, 256) if levels[code] > step), 255))
            for step in steps]


def ideal_levels():
    return {code: float(linearity.ideal_level(code)) for code in range(1, 256)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("step, code", [
    (-5, 0), (0.5, 0), (1, 1), (64.5, 64), (127.5, 127), (128, 128), (128.5, 128),
    (129.99, 128), (130, 129), (255, 191), (256, 192), (257, 192), (358, 217),
    (507.99, 254), (508, 255), (530, 255)])
def test_ideal_code(step, code):
    assert linearity.ideal_code(step) == code


def test_ideal_ramp_has_no_inl():
    result = linearity.linearity(convert(ideal_levels()))
    assert result["inl_steps"] < 0.05
    assert result["dnl_steps"] < 0.05
    assert abs(result["offset_lsb"]) < 0.05


def test_ideal_boundaries():
    levels = linearity.linearity(convert(ideal_levels()))["levels"]
    assert levels[128] == pytest.approx(128, abs=0.05)
    assert levels[192] == pytest.approx(256, abs=0.1)
    assert levels[255] == pytest.approx(508, abs=0.2)


def test_common_offset_is_removed():
    levels = {code: level + 3.0 for code, level in ideal_levels().items()}
    result = linearity.linearity(convert(levels))
    assert result["offset_lsb"] == pytest.approx(3.0, abs=0.05)
    assert result["inl_steps"] < 0.05


def test_shifted_level_in_local_steps():
    # half a local step at code 200 is 2 LSB
    levels = ideal_levels()
    levels[200] += 2.0
    result = linearity.linearity(convert(levels))
    assert result["inl_code"] == 200
    assert result["inl_signed_steps"] == pytest.approx(0.5, abs=0.07)


def test_second_boundary_counts_in_its_finer_step():
    # level 192 sits between 2 and 4 LSB codes, so 1 LSB is half a step
    levels = ideal_levels()
    levels[192] -= 1.0
    result = linearity.linearity(convert(levels))
    assert result["inl_code"] == 192
    assert result["inl_signed_steps"] == pytest.approx(-0.5, abs=0.07)


def test_gain_error_grows_to_full_scale():
    # 1% of gain about level 64 is 4.44 LSB at level 255, 1.11 steps of 4 LSB
    levels = {code: 64 + 1.01 * (level - 64) for code, level in ideal_levels().items()}
    result = linearity.linearity(convert(levels))
    assert result["inl_code"] >= 250
    assert result["inl_signed_steps"] == pytest.approx(1.11, abs=0.07)


@pytest.mark.parametrize("first, second, worst", [(0.6, -0.3, 100), (0.3, -0.6, 30)])
def test_worst_level_in_both_orders(first, second, worst):
    levels = ideal_levels()
    levels[100] += first
    levels[30] += second
    result = linearity.linearity(convert(levels))
    assert result["inl_code"] == worst


@pytest.mark.parametrize("wide, narrow, worst", [(150, 160, 150), (160, 150, 160)])
def test_worst_dnl_in_both_orders(wide, narrow, worst):
    # level wide + 1 moved up by 1 LSB widens code `wide` and narrows the next
    levels = ideal_levels()
    levels[wide + 1] += 1.4
    levels[narrow + 1] += 0.6
    result = linearity.linearity(convert(levels))
    assert result["dnl_code"] in (worst, worst + 1)
    assert result["dnl_steps"] == pytest.approx(0.7, abs=0.08)


# ----------------------------------------------------------------------------
# Missing and out-of-order codes
# ----------------------------------------------------------------------------
def test_tap_on_its_neighbour_leaves_a_missing_code():
    # the ramp at code 100 equals the ramp at code 101
    levels = ideal_levels()
    levels[100] = levels[101]
    conversions = convert(levels)
    missing, out_of_order = linearity.faults(conversions)
    assert missing == [100]
    assert out_of_order == []
    result = linearity.linearity(conversions)
    assert result["levels"][100] == pytest.approx(101, abs=0.05)
    assert result["inl_code"] == 100
    assert result["inl_signed_steps"] == pytest.approx(1.0, abs=0.07)


def test_swapped_taps_leave_every_second_code_missing():
    # codes 192 and 193 swap levels, as do 194 and 195
    levels = ideal_levels()
    levels[192], levels[193] = levels[193], levels[192]
    levels[194], levels[195] = levels[195], levels[194]
    missing, out_of_order = linearity.faults(convert(levels))
    assert missing == [192, 194]
    assert out_of_order == []
    result = linearity.linearity(convert(levels))
    assert result["inl_code"] == 192
    assert result["inl_signed_steps"] == pytest.approx(2.0, abs=0.07)


def test_code_out_of_order_is_found():
    conversions = convert(ideal_levels())
    conversions.append((300.1, 150))
    missing, out_of_order = linearity.faults(conversions)
    assert missing == []
    assert out_of_order == [(300.1, 150)]
    # the code read out of order moves no level
    assert linearity.linearity(conversions)["inl_steps"] < 0.05


def test_sweep_that_misses_full_scale_has_missing_codes():
    steps = [step for step in linearity.sweep_steps() if step < 400]
    conversions = convert(ideal_levels(), steps)
    missing, _ = linearity.faults(conversions)
    assert missing[0] == 228
    assert missing[-1] == 255
    with pytest.raises(linearity.LinearityError, match="no level"):
        linearity.linearity(conversions)


# ----------------------------------------------------------------------------
# Sweep density
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, width", [(0, 128, 1), (128, 256, 2), (256, 508, 4)])
def test_sweep_has_eight_steps_per_local_step(low, high, width):
    steps = [step for step in linearity.sweep_steps() if low <= step < high]
    assert len(steps) >= 8 * (high - low) / width


def test_sweep_reaches_past_both_ends():
    steps = linearity.sweep_steps()
    assert min(steps) < -2
    assert max(steps) > 510


# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", [
    "conversion 1.0 abc", "conversion x 3", "conversion 1.0", "conversion 1.0 2 3",
    "conversion nan 3", "conversion 1.0 256", "conversion 1.0 -1",
])
def test_garbled_line_is_refused(line):
    with pytest.raises(linearity.LinearityError):
        linearity.parse(["conversion 0.5 0", line])


def test_no_conversions_is_refused():
    with pytest.raises(linearity.LinearityError, match="no conversions"):
        linearity.parse(["sweep done 0", ""])


def test_parse_reads_steps_and_codes():
    assert linearity.parse(["VCD info", "conversion -5.000000 0", "conversion 127.5 127"]) == [(-5.0, 0), (127.5, 127)]
