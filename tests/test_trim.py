# ============================================================================
# test_trim.py  production trim, known answers and refused readings
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from nyala_slope import trim  # noqa: E402

LSB = 1.0 / 512


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_ramp_keeps_the_present_code():
    assert trim.choose_code(0.300, 1.29219) == 32


def test_exact_full_scale_keeps_the_present_code():
    assert trim.choose_code(0.300, 0.300 + 0.9921875) == 32


def test_span_one_lsb_short_raises_the_code_by_two_or_three():
    assert trim.choose_code(0.300, 1.29219 - LSB) - 32 in (2, 3)


def test_span_one_lsb_long_lowers_the_code_by_two_or_three():
    assert 32 - trim.choose_code(0.300, 1.29219 + LSB) in (2, 3)


def test_short_full_scale_raises_the_code():
    # 980.00 mV is 12.19 mV short, 15.2 codes of 0.8 mV
    assert trim.choose_code(0.320, 1.300, step_mv=0.8) == 47


def test_long_full_scale_lowers_the_code():
    # 1002.00 mV is 9.81 mV long, 12.3 codes
    assert trim.choose_code(0.298, 1.300, step_mv=0.8) == 20


def test_code_0_reading_enters_with_its_own_value():
    # same span as the ideal ramp, started 40 mV higher
    assert trim.choose_code(0.340, 1.33219) == 32


def test_step_enters_with_its_size():
    assert trim.choose_code(0.320, 1.300, step_mv=0.4) == 62


def test_readings_as_text():
    assert trim.choose_code("0.320", "1.300", step_mv=0.8) == 47


# ----------------------------------------------------------------------------
# Refused readings
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code0, code255", [(1.29219, 0.300), (1.300, 0.320), (0.5, 0.5)])
def test_swapped_references_are_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="wrong sign"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code0, code255", [(None, 1.29), (0.3, None)])
def test_missing_reading_is_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code0, code255", [
    ("0.3V", 1.29), (0.3, "n/a"), ("", 1.29), (float("nan"), 1.29),
    (0.3, float("inf")), (True, 1.29), ([0.3], 1.29),
])
def test_garbled_reading_is_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="number"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code255", [1.250, 1.335])
def test_span_beyond_the_trim_range_is_refused(code255):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(0.300, code255, step_mv=0.8)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_line_refuses_a_bad_reading(capsys):
    assert trim.main(["0.3", "x"]) == 1
    assert "refused" in capsys.readouterr().err


def test_command_line_prints_the_code(capsys):
    assert trim.main(["0.320", "1.300"]) == 0
    assert capsys.readouterr().out.strip() == f"trim_code = {trim.choose_code(0.320, 1.300)}"
