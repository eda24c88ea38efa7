# ============================================================================
# test_conv.py  conv inputs, probe levels and code figures
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import conv  # noqa: E402

IDEAL = [127, 128, 191, 192, 0, 64, 217, 255]
STEPS = [127.5, 128.5, 255, 257, -5, 64.5, 358, 530]


# ----------------------------------------------------------------------------
# Inputs of the deck
# ----------------------------------------------------------------------------
def test_steps_of_the_deck():
    assert conv.conv_steps(conv.DECK.read_text()) == STEPS


def test_deck_without_a_step_is_refused():
    text = conv.DECK.read_text().replace(".param dv3 = 257", "")
    with pytest.raises(SystemExit):
        conv.conv_steps(text)


def test_probe_levels_replace_the_outer_columns():
    text = conv.probed(conv.DECK.read_text(), {"SIGNOFF_PROBE_LOW": "230.5", "SIGNOFF_PROBE_HIGH": "233.75"})
    assert conv.conv_steps(text) == [127.5, 128.5, 255, 257, 230.5, 64.5, 358, 233.75]


def test_no_probe_leaves_the_deck():
    text = conv.DECK.read_text()
    assert conv.probed(text, {}) == text


def test_probe_on_a_deck_that_sets_the_step_twice_is_refused():
    text = conv.DECK.read_text().replace(".param dv7 = 530", ".param dv7 = 530\n.param dv7 = 531")
    with pytest.raises(SystemExit):
        conv.probed(text, {"SIGNOFF_PROBE_HIGH": "233.75"})


def test_garbled_probe_is_refused():
    with pytest.raises(ValueError):
        conv.probed(conv.DECK.read_text(), {"SIGNOFF_PROBE_LOW": "two hundred"})


# ----------------------------------------------------------------------------
# Code figures
# ----------------------------------------------------------------------------
def figures(codes):
    return dict(line.split(" = ") for line in conv.code_figures(codes, STEPS) if " = " in line)


def test_ideal_codes():
    result = figures(IDEAL)
    assert result == {"code_error_max": "0", "b1_code_step": "1", "b2_code_step": "1"}
    assert not [line for line in conv.code_figures(IDEAL, STEPS) if line.startswith("miss:")]


@pytest.mark.parametrize("column", [0, 7])
def test_worst_error_in_either_column(column):
    codes = list(IDEAL)
    codes[column] -= 2
    codes[5 if column == 0 else 4] += 1
    assert figures(codes)["code_error_max"] == "2"
    misses = [line for line in conv.code_figures(codes, STEPS) if line.startswith("miss:")]
    assert len(misses) == 2


def test_merged_boundary_codes():
    codes = list(IDEAL)
    codes[1] = 127
    assert figures(codes)["b1_code_step"] == "0"
    codes[2], codes[3] = 192, 191
    assert figures(codes)["b2_code_step"] == "-1"
