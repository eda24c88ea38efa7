# ============================================================================
# trim.py  production full-scale trim from two column trip points
# ============================================================================
"""Choose the full-scale trim code from two reference conversions.

Both conversions go through the ramp generator and one column at 27 C and
1.8 V with TRIM at its present code. Each gives the pixel fall at which the
column trips, with the DAC parked at code 0 and at code 255. Full scale is
the trip point at code 255 less the trip point at code 0, so it carries the
column's gain as well as the ramp's.

The code picks the tap of the buffer's feedback divider that feeds the
inverting input. Each code moves that tap one unit down a divider whose tap
sits PRESENT_TAP_UNITS above VSSA at the present code, so the gain, and with
it full scale, goes as 1 / (PRESENT_TAP_UNITS - (code - PRESENT)). Solved for
the full scale of TARGET_MV, the code is linear in the reading, with a step
of TARGET_MV / PRESENT_TAP_UNITS (0.80 mV) at the present code.
"""

import math
import sys

TARGET_MV = 992.1875
PRESENT = 32
CODES = 64

# 1208 units of the lower divider end, one series unit and 31 units of the
# trim string below the tap of code 32
PRESENT_TAP_UNITS = 1240
FS_STEP_MV = TARGET_MV / PRESENT_TAP_UNITS

# A trip point at code 0 further than this from dV = 0 is no column offset,
# and most likely a ramp level passed in its place.
OFFSET_LIMIT_MV = 50.0


class TrimError(ValueError):
    """A reading or a result that the trim must refuse."""


def reading(value, name):
    """One trip point in volts, refused when missing or not a finite number."""
    if value is None:
        raise TrimError(f"the trip point at {name} is missing")
    if isinstance(value, bool):
        raise TrimError(f"the trip point at {name} is not a number: {value!r}")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"the trip point at {name} is not a number: {value!r}") from None
    if not math.isfinite(volts):
        raise TrimError(f"the trip point at {name} is not a finite number: {value!r}")
    return volts


def choose_code(trip_code0_volts, trip_code255_volts, present=PRESENT, step_mv=FS_STEP_MV):
    """The trim code nearest to TARGET_MV of full scale.

    The arguments are the pixel falls in volts at which the column trips
    with the DAC at code 0 and at code 255.
    """
    start = reading(trip_code0_volts, "code 0")
    end = reading(trip_code255_volts, "code 255")
    span_mv = 1e3 * (end - start)

    # references swapped or one pin stuck
    if span_mv <= 0:
        raise TrimError(f"full scale of {span_mv:.2f} mV has the wrong sign; the references may be swapped")

    if abs(start) * 1e3 > OFFSET_LIMIT_MV:
        raise TrimError(f"the trip point at code 0 lies {1e3 * start:.1f} mV from dV = 0, "
                        f"beyond {OFFSET_LIMIT_MV:.0f} mV")

    # An end code is still taken when it leaves less than one step, so
    # every part that the range can correct is trimmed.
    needed = present + (TARGET_MV - span_mv) / step_mv
    code = min(max(round(needed), 0), CODES - 1)
    if abs(needed - code) > 1:
        raise TrimError(f"full scale of {span_mv:.2f} mV needs code {needed:.1f}, "
                        f"more than one step outside 0 to {CODES - 1}")
    return code


# ----------------------------------------------------------------------------
# Staircase readings
# ----------------------------------------------------------------------------
def decision_level(falls, latch_inputs, trips, trip_low, threshold):
    """Pixel fall at which a column decides, from one rising staircase.

    Step k holds the pixel fall falls[k] (volts, falling from step to step),
    with DECP - DECN latch_inputs[k] just before its deciding edge and TRIP
    trips[k] just after it. trip_low is TRIP as SR_RST falls. TRIP must be
    low at the start and rise at one step after the first and stay high.
    The level is interpolated between the last step kept and the step that
    tripped. Returns None when any of this did not happen.
    """
    count = len(falls)
    if len(latch_inputs) != count or len(trips) != count or count < 2:
        return None
    samples = [trip_low, *falls, *latch_inputs, *trips]
    if any(value is None or not math.isfinite(value) for value in samples):
        return None
    if trip_low > threshold:
        return None

    high = [level > threshold for level in trips]
    if True not in high:
        return None
    step = high.index(True)
    if step == 0 or not all(high[step:]):
        return None

    fall_kept, fall_trip = falls[step - 1], falls[step]
    input_kept, input_trip = latch_inputs[step - 1], latch_inputs[step]

    # a larger pixel fall lowers DECP - DECN
    if not fall_trip < fall_kept or not input_trip > input_kept:
        return None
    level = fall_kept + input_kept * (fall_trip - fall_kept) / (input_kept - input_trip)
    width = fall_kept - fall_trip
    if not fall_trip - width <= level <= fall_kept + width:
        return None
    return level


def largest_step(full_scale):
    """Largest change of full scale between adjacent trim codes."""
    if len(full_scale) < 2:
        raise TrimError("full scale needs at least two trim codes")
    return max(abs(after - before) for before, after in zip(full_scale, full_scale[1:]))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m nyala_slope.trim TRIP_CODE0_V TRIP_CODE255_V", file=sys.stderr)
        return 2
    try:
        code = choose_code(*arguments)
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
