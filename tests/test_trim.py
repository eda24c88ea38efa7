# ============================================================================
# test_trim.py  production trim, known answers and refused readings
# ============================================================================
import importlib.util
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from nyala_slope import trim  # noqa: E402

LSB = 1.0 / 512
VDD = 1.8
HIGH = VDD
LOW = 0.0


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_ideal_column_keeps_the_present_code():
    assert trim.choose_code(0.0, 0.99219) == 32


def test_exact_full_scale_keeps_the_present_code():
    assert trim.choose_code(0.0, 0.9921875) == 32


def test_span_one_lsb_short_raises_the_code_by_two_or_three():
    assert trim.choose_code(0.0, 0.99219 - LSB) - 32 in (2, 3)


def test_span_one_lsb_long_lowers_the_code_by_two_or_three():
    assert 32 - trim.choose_code(0.0, 0.99219 + LSB) in (2, 3)


def test_span_8_mv_short_raises_the_code_by_ten():
    assert trim.choose_code(0.0, 0.9921875 - 0.008) == 42


def test_span_8_mv_long_lowers_the_code_by_ten():
    assert trim.choose_code(0.0, 0.9921875 + 0.008) == 22


def test_short_full_scale_raises_the_code():
    # 980.00 mV is 12.19 mV short, 15.2 codes of 0.8 mV
    assert trim.choose_code(0.002, 0.982, step_mv=0.8) == 47


def test_long_full_scale_lowers_the_code():
    # 1002.00 mV is 9.81 mV long, 12.3 codes
    assert trim.choose_code(-0.002, 1.000, step_mv=0.8) == 20


def test_code_0_trip_point_enters_with_its_own_value():
    # same span as the ideal column, with 40 mV of offset
    assert trim.choose_code(0.040, 1.03219) == 32


def test_offset_moves_the_code_when_the_code_255_trip_point_stays():
    # 4 mV of offset shortens full scale by 4 mV, 5 codes
    assert trim.choose_code(0.004, 0.9921875) == 37
    assert trim.choose_code(-0.004, 0.9921875) == 27


def test_step_enters_with_its_size():
    assert trim.choose_code(0.002, 0.982, step_mv=0.4) == 62


# Away from code 32, in both directions. Full scale goes as the inverse of
# the tap's height, so a span needing code c is TARGET + (32 - c) steps.
def span_needing(code):
    return trim.TARGET_MV + (trim.PRESENT - code) * trim.FS_STEP_MV


def test_step_follows_the_divider():
    assert trim.FS_STEP_MV == pytest.approx(0.80015, abs=1e-5)


def test_references_2_percent_high_lower_the_code_to_7():
    # 1012.03 mV is 24.80 steps long; code 7 leaves 0.16 mV and code 8 0.63 mV
    assert trim.choose_code(0.0, 1.01203) == 7


@pytest.mark.xfail(strict=True, reason="the divider's law gives code 7 for a span of 1012.03 mV, "
                   "0.16 mV from full scale against 0.63 mV at code 8; the trim sweep of RAMP at tt "
                   "gives the same (0.17 and 0.61 mV)")
def test_span_of_1012_03_mv_gives_code_8():
    assert trim.choose_code(0.0, 1.01203) == 8


def test_span_of_972_34_mv_gives_code_57():
    assert trim.choose_code(0.0, 0.97234) == 57


@pytest.mark.parametrize("code", [0, 1, 8, 57, 62, 63])
def test_span_needing_a_code_gives_it(code):
    assert trim.choose_code(0.0, span_needing(code) / 1e3) == code


@pytest.mark.parametrize("needed, code", [(-0.8, 0), (-0.4, 0), (63.4, 63), (63.8, 63)])
def test_span_within_a_step_beyond_an_end_takes_the_end_code(needed, code):
    assert trim.choose_code(0.0, span_needing(needed) / 1e3) == code


@pytest.mark.parametrize("needed", [-1.2, -2.0, 64.2, 65.0])
def test_span_a_step_beyond_an_end_is_refused(needed):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(0.0, span_needing(needed) / 1e3)


def test_readings_as_text():
    assert trim.choose_code("0.002", "0.982", step_mv=0.8) == 47


# ----------------------------------------------------------------------------
# Refused readings
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code0, code255", [(0.99219, 0.0), (0.982, 0.002), (0.005, 0.005)])
def test_swapped_references_are_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="wrong sign"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code0, code255", [(None, 0.99), (0.0, None)])
def test_missing_reading_is_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="missing"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code0, code255", [
    ("0.001V", 0.99), (0.001, "n/a"), ("", 0.99), (float("nan"), 0.99),
    (0.001, float("inf")), (True, 0.99), ([0.001], 0.99),
])
def test_garbled_reading_is_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="number"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code255", [0.950, 1.035])
def test_span_beyond_the_trim_range_is_refused(code255):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.choose_code(0.0, code255, step_mv=0.8)


@pytest.mark.parametrize("code0, code255", [(0.300, 1.29219), (-0.051, 0.94119), (0.051, 1.04319)])
def test_code_0_trip_point_far_from_zero_is_refused(code0, code255):
    with pytest.raises(trim.TrimError, match="from dV = 0"):
        trim.choose_code(code0, code255)


@pytest.mark.parametrize("code0, code255", [(-0.049, 0.94319), (0.049, 1.04119)])
def test_code_0_trip_point_inside_the_offset_limit_is_kept(code0, code255):
    assert trim.choose_code(code0, code255) == 32


# ----------------------------------------------------------------------------
# Decision level of a staircase
# ----------------------------------------------------------------------------
def staircase(level, gain=29.0, falls=(3e-3, 2e-3, 1e-3, 0.0, -1e-3, -2e-3), latch_offset=0.0):
    """Falls, latch inputs and TRIP of a column that decides at level."""
    inputs = [-gain * (fall - level) for fall in falls]
    trips = []
    tripped = False
    for value in inputs:
        tripped = tripped or value > latch_offset
        trips.append(HIGH if tripped else LOW)
    return list(falls), inputs, trips


@pytest.mark.parametrize("level", [0.5e-3, 0.25e-3, 0.8e-3, -1.3e-3, 2.6e-3])
def test_decision_level_is_interpolated(level):
    falls, inputs, trips = staircase(level)
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) == pytest.approx(level, abs=1e-9)


def test_decision_level_at_full_scale():
    falls = [0.9921875 + 3e-3 - 1.5e-3 * index for index in range(5)]
    falls, inputs, trips = staircase(0.9903, falls=falls)
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) == pytest.approx(0.9903, abs=1e-9)


def test_decision_level_follows_the_latch_input_when_the_latch_trips_late():
    # 10 mV of latch offset at gain 29 trips one step later than the preamp
    falls, inputs, trips = staircase(0.1e-3, latch_offset=0.02)
    assert trips.index(HIGH) == 4
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) == pytest.approx(0.1e-3, abs=1e-9)


def test_decision_level_refuses_a_column_that_never_trips():
    falls, inputs, _ = staircase(0.5e-3)
    assert trim.decision_level(falls, inputs, [LOW] * len(falls), LOW, VDD / 2) is None


def test_decision_level_refuses_a_trip_on_the_first_step():
    falls, inputs, trips = staircase(3.5e-3)
    assert trips[0] == HIGH
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) is None


def test_decision_level_refuses_trip_high_before_the_staircase():
    falls, inputs, trips = staircase(0.5e-3)
    assert trim.decision_level(falls, inputs, trips, HIGH, VDD / 2) is None


def test_decision_level_refuses_a_trip_that_falls_back():
    falls, inputs, trips = staircase(0.5e-3)
    trips[-1] = LOW
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) is None


@pytest.mark.parametrize("series, index", [(0, 2), (1, 3), (2, 3), (1, 0), (0, 5)])
@pytest.mark.parametrize("bad", [None, float("nan")])
def test_decision_level_refuses_a_missing_sample(series, index, bad):
    readings = list(staircase(0.5e-3))
    readings[series][index] = bad
    assert trim.decision_level(*readings, LOW, VDD / 2) is None


def test_decision_level_refuses_a_missing_start():
    assert trim.decision_level(*staircase(0.5e-3), None, VDD / 2) is None


def test_decision_level_refuses_a_falling_staircase():
    falls, inputs, trips = staircase(0.5e-3)
    falls = [-fall for fall in falls]
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) is None


def test_decision_level_refuses_a_latch_input_of_the_wrong_sign():
    falls, inputs, trips = staircase(0.5e-3)
    inputs = [-value for value in inputs]
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) is None


def test_decision_level_refuses_a_level_far_outside_the_steps():
    # both steps far on the tripped side, so the line meets zero 0.1 V away
    falls, inputs, trips = staircase(0.5e-3)
    inputs[2], inputs[3] = 0.0100, 0.0101
    assert trim.decision_level(falls, inputs, trips, LOW, VDD / 2) is None


def test_decision_level_refuses_unequal_lengths():
    falls, inputs, trips = staircase(0.5e-3)
    assert trim.decision_level(falls, inputs[:-1], trips, LOW, VDD / 2) is None


# ----------------------------------------------------------------------------
# Step between trim codes
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("full_scale", [[990.0, 990.9, 991.7], [990.0, 990.8, 991.7]])
def test_largest_step_in_either_place(full_scale):
    assert trim.largest_step(full_scale) == pytest.approx(0.9)


@pytest.mark.parametrize("full_scale", [[991.7, 990.9, 990.0], [991.7, 990.8, 990.0]])
def test_largest_step_of_a_falling_full_scale(full_scale):
    assert trim.largest_step(full_scale) == pytest.approx(0.9)


@pytest.mark.parametrize("full_scale, largest", [([990.0, 990.8, 989.6], 1.2), ([990.0, 988.8, 989.6], 1.2)])
def test_largest_step_counts_a_reversal_by_its_size(full_scale, largest):
    assert trim.largest_step(full_scale) == pytest.approx(largest)


def test_largest_step_needs_two_codes():
    with pytest.raises(trim.TrimError):
        trim.largest_step([990.0])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_line_refuses_a_bad_reading(capsys):
    assert trim.main(["0.0", "x"]) == 1
    assert "refused" in capsys.readouterr().err


def test_command_line_prints_the_code(capsys):
    assert trim.main(["0.002", "0.982"]) == 0
    assert capsys.readouterr().out.strip() == f"trim_code = {trim.choose_code(0.002, 0.982)}"


# ----------------------------------------------------------------------------
# Bench timing and readings
# ----------------------------------------------------------------------------
def load_bench():
    path = Path(__file__).resolve().parents[1] / "benches" / "trim.py"
    spec = importlib.util.spec_from_file_location("trim_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def pwl_value(text, time):
    numbers = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in text.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert [at for at, _ in points] == sorted(at for at, _ in points)
    value = points[0][1]
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before if end == start else before + (after - before) * (time - start) / (end - start)
        value = after
    return value


def test_pixel_holds_each_level_through_its_decision():
    plan = bench.Plan()
    pixel = plan.pixel_points()
    for name, (_, falls) in plan.sweeps.items():
        for index, fall in enumerate(falls):
            decision = plan.decision(name, index)
            for at in (decision - 45e-9, decision - bench.READ, decision + 1e-9):
                assert pwl_value(pixel, at) == pytest.approx(bench.RESET - fall, abs=1e-9)


def test_pixel_rests_at_reset_through_auto_zero():
    pixel = bench.Plan().pixel_points()
    assert pwl_value(pixel, bench.T_AZO + 10e-9) == pytest.approx(bench.RESET, abs=1e-9)


def test_staircases_rise_through_their_centres():
    plan = bench.Plan()
    centres = {"code0": 0.0, "code255": 0.9921875}
    for name, (_, falls) in plan.sweeps.items():
        assert all(after < before for before, after in zip(falls, falls[1:]))
        assert falls[0] > centres[name] > falls[-1]


def test_code_255_staircase_reads_the_whole_trim_range():
    # the range with a fifth to spare, and a trip point interpolated inside it
    _, falls = bench.Plan().sweeps["code255"]
    reach = 1.2 * (trim.CODES / 2 + 1) * trim.FS_STEP_MV * 1e-3
    assert falls[0] - trim.TARGET_MV * 1e-3 >= max(reach, 0.030)
    assert trim.TARGET_MV * 1e-3 - falls[-1] >= max(reach, 0.030)


def test_sr_reset_is_low_only_over_the_staircases():
    plan = bench.Plan()
    reset = plan.reset_points(VDD)
    for name, (start, falls) in plan.sweeps.items():
        assert pwl_value(reset, start - bench.EDGE) == pytest.approx(VDD)
        for index in range(len(falls)):
            assert pwl_value(reset, plan.decision(name, index) + bench.TRIP_AT) == 0
    assert pwl_value(reset, plan.t_code) == pytest.approx(VDD)


def test_code_switches_between_the_staircases():
    plan = bench.Plan()
    (_, first), (second, _) = plan.sweeps["code0"], plan.sweeps["code255"]
    assert plan.t_code > plan.decision("code0", len(first) - 1) + bench.TRIP_AT
    assert second - plan.t_code >= bench.SETTLE
    assert plan.stop >= plan.decision("code255", len(plan.sweeps["code255"][1]) - 1) + bench.TRIP_AT


def readings(name, level, sentinel_at=None):
    falls, inputs, trips = staircase(level)
    values = {f"{name}_trip": 0.0}
    for index, (fall, value, trip) in enumerate(zip(falls, inputs, trips)):
        values.update({f"{name}_fall_{index}": fall, f"{name}_vdec_{index}": value,
                       f"{name}_trip_{index}": trip})
    if sentinel_at:
        values[sentinel_at] = -1000.0
    return values, len(falls)


def test_trip_point_from_the_deck_readings():
    values, count = readings("code0", 0.5e-3)
    assert bench.trip_point(values, "code0", count, VDD) == pytest.approx(0.5e-3, abs=1e-9)


@pytest.mark.parametrize("label", ["code0_trip", "code0_fall_2", "code0_vdec_3", "code0_trip_5"])
def test_trip_point_refuses_a_failed_measure(label):
    values, count = readings("code0", 0.5e-3, sentinel_at=label)
    assert bench.trip_point(values, "code0", count, VDD) is None


def test_trip_point_refuses_a_missing_line():
    values, count = readings("code0", 0.5e-3)
    del values["code0_trip_4"]
    assert bench.trip_point(values, "code0", count, VDD) is None


def test_staircases_follow_the_hold_clear():
    # hold is taken one clock after AZO falls, then SR_RST stays high 16 clocks
    plan = bench.Plan()
    first, _ = plan.sweeps["code0"]
    second, _ = plan.sweeps["code255"]
    assert first - bench.T_AZO >= 17 * bench.TCLK
    assert second - plan.t_code >= 16 * bench.TCLK

