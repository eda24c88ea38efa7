# ============================================================================
# test_powerup.py  frames after reset: first right frame, pixels, storage
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import powerup  # noqa: E402

IDEAL = [127, 128, 191, 192, 0, 64, 217, 255]
STEPS = [127.5, 128.5, 255, 257, -5, 64.5, 358, 530]
HIGH  = [132, 133, 194, 195, 2, 69, 219, 255]


def values(*frames, supply=1.8, done=1.8):
    """Bench values of whole frames given as lists of codes."""
    result = {"supply": supply}
    for number, codes in enumerate(frames, start=1):
        result[f"f{number}_done"] = done
        result[f"f{number}_vcmi"] = 0.86
        result[f"f{number}_vcml"] = 0.79
        for column, code in enumerate(codes):
            result[f"f{number}_w{column}"] = float(code)
    return result


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


# ----------------------------------------------------------------------------
# First right frame
# ----------------------------------------------------------------------------
def test_right_first_frame():
    lines, complete = powerup.figures(values(IDEAL), STEPS, 1)
    assert complete
    assert figures(lines)["first_good_frame"] == "1"
    assert figures(lines)["error_frame1"] == "0"


def test_high_first_frame_then_right():
    lines, complete = powerup.figures(values(HIGH, IDEAL), STEPS, 2)
    result = figures(lines)
    assert complete
    assert result["first_good_frame"] == "2"
    assert result["error_frame1"] == "5"
    assert [int(result[f"first_code{column}"]) for column in range(8)] == HIGH


def test_right_frame_then_wrong_keeps_the_first():
    lines, _ = powerup.figures(values(IDEAL, HIGH), STEPS, 2)
    assert figures(lines)["first_good_frame"] == "1"


def test_one_code_off_is_not_right():
    off = list(IDEAL)
    off[2] += 1
    lines, complete = powerup.figures(values(off), STEPS, 1)
    assert complete
    assert "first_good_frame" not in figures(lines)
    assert figures(lines)["error_frame1"] == "1"
    assert any("no frame of 1" in line for line in lines)


def test_low_codes_count_as_errors():
    low = [code - 3 if code >= 3 else code for code in IDEAL]
    lines, _ = powerup.figures(values(low), STEPS, 1)
    assert figures(lines)["error_frame1"] == "3"


# ----------------------------------------------------------------------------
# Frames that cannot be read
# ----------------------------------------------------------------------------
def test_dout_read_outside_the_done_phase_is_refused():
    lines, complete = powerup.figures(values(IDEAL, done=0.1), STEPS, 1)
    assert not complete
    assert "first_good_frame" not in figures(lines)


def test_missing_word_is_refused():
    bench = values(IDEAL)
    del bench["f1_w5"]
    lines, complete = powerup.figures(bench, STEPS, 1)
    assert not complete
    assert "first_good_frame" not in figures(lines)


def test_word_read_while_changing_is_refused():
    bench = values(IDEAL)
    bench["f1_w3"] = 191.5
    _, complete = powerup.figures(bench, STEPS, 1)
    assert not complete


def test_missing_second_frame_is_refused():
    _, complete = powerup.figures(values(HIGH), STEPS, 2)
    assert not complete


# ----------------------------------------------------------------------------
# Frame count and deck
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text, frames", [(None, 1), ("1", 1), ("3", 3)])
def test_frame_count(text, frames):
    environment = {} if text is None else {"SIGNOFF_FRAMES": text}
    assert powerup.frame_count(environment) == frames


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5", ""])
def test_garbled_frame_count_is_refused(text):
    with pytest.raises(SystemExit):
        powerup.frame_count({"SIGNOFF_FRAMES": text})


def test_pixels_return_to_reset_in_each_later_frame():
    text = powerup.repeated_pixels(powerup.DECK.read_text() + open(ROOT / "benches" / "frame_drive.spice").read(), 3)
    line = re.search(r"^Vp3\s.*$", text, re.M).group(0)
    assert line.count("{preset-dv3*lsb}") == 5
    assert "{tframe+1.535e-05+1n} {preset}" in line
    assert "{tstep+3.07e-05+1n} {preset-dv3*lsb}" in line


def test_one_frame_leaves_the_pixels():
    text = powerup.DECK.read_text() + open(ROOT / "benches" / "frame_drive.spice").read()
    assert powerup.repeated_pixels(text, 1) == text


def test_deck_missing_a_pixel_source_is_refused():
    text = re.sub(r"^Vp8\s.*$", "", powerup.DECK.read_text(), flags=re.M)
    text += open(ROOT / "benches" / "frame_drive.spice").read()
    with pytest.raises(SystemExit):
        powerup.repeated_pixels(text, 2)


def test_storage_nodes_cover_every_column_and_section():
    nodes = powerup.storage_nodes()
    assert len(nodes) == 9 * 6 + 4 * 4
    assert "xadc.xcol3.xpre.gsum" in nodes
    assert "xcol8.decn" in nodes
    assert "xbload.so4" in nodes
    assert "xload.g1" in nodes


def test_control_reads_each_frame():
    control = powerup.control(2)
    assert "tran 2n 3.081e-05" in control
    assert "meas tran f2_w7 find v(w7) at=3.0785e-05" in control
    assert "meas tran f2_vcml find v(vcml) at=1.7055e-05" in control
