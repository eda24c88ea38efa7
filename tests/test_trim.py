# ============================================================================
# test_trim.py  production trim, known answers and refused readings
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from nyala_slope import trim  # noqa: E402


# known answers
def test_short_full_scale_raises_the_code():
    # 980.00 mV is 12.19 mV short, 15.2 codes of 0.8 mV
    assert trim.choose_code(1.300, 0.320, step_mv=0.8) == 47


def test_long_full_scale_lowers_the_code():
    # 1002.00 mV is 9.81 mV long, 12.3 codes
    assert trim.choose_code(1.300, 0.298, step_mv=0.8) == 20


def test_exact_full_scale_keeps_the_present_code():
    assert trim.choose_code(1.3, 1.3 - 0.9921875, step_mv=0.8) == 32


def test_step_enters_with_its_size():
    assert trim.choose_code(1.300, 0.320, step_mv=0.4) == 62


def test_readings_as_text():
    assert trim.choose_code("1.300", "0.320", step_mv=0.8) == 47


# refused readings
def test_swapped_references_are_refused():
    with pytest.raises(trim.TrimError, match="wrong sign"):
        trim.choose_code(0.320, 1.300)


@pytest.mark.parametrize("high, low", [(None, 0.32), (1.3, None)])
def test_missing_reading_is_refused(high, low):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.choose_code(high, low)


@pytest.mark.parametrize("high, low", [("1.3V", 0.32), (1.3, "n/a"), (float("nan"), 0.32), (1.3, float("inf")), (True, 0.32)])
def test_garbled_reading_is_refused(high, low):
    with pytest.raises(trim.TrimError, match="number"):
        trim.choose_code(high, low)


def test_span_beyond_the_trim_range_is_refused():
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(1.300, 0.350, step_mv=0.8)


def test_command_line_refuses_a_bad_reading(capsys):
    assert trim.main(["1.3", "x"]) == 1
    assert "refused" in capsys.readouterr().err


def test_command_line_prints_the_code(capsys):
    assert trim.main(["1.300", "0.320"]) == 0
    assert capsys.readouterr().out.strip() == f"trim_code = {trim.choose_code(1.300, 0.320)}"
