# ============================================================================
# trim.py  production full-scale trim from two ramp readings
# ============================================================================
"""Choose the full-scale trim code from RAMP read at code 0 and code 255.

Both readings are taken at 27 C and 1.8 V with TRIM at its present code.
The ramp rises with the DAC code, and full scale is the reading at code 255
less the reading at code 0. The trim code moves full scale by FS_STEP_MV a
code, upwards with the code.
"""

import math
import sys

TARGET_MV = 992.1875
FS_STEP_MV = 0.8
PRESENT = 32
CODES = 64


class TrimError(ValueError):
    """A reading or a result that the trim must refuse."""


def reading(value, name):
    """One ramp reading in volts, refused when missing or not a finite number."""
    if value is None:
        raise TrimError(f"the reading at {name} is missing")
    if isinstance(value, bool):
        raise TrimError(f"the reading at {name} is not a number: {value!r}")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"the reading at {name} is not a number: {value!r}") from None
    if not math.isfinite(volts):
        raise TrimError(f"the reading at {name} is not a finite number: {value!r}")
    return volts


def choose_code(code0_volts, code255_volts, present=PRESENT, step_mv=FS_STEP_MV):
    """The trim code nearest to TARGET_MV of full scale."""
    start = reading(code0_volts, "code 0")
    end = reading(code255_volts, "code 255")
    span_mv = 1e3 * (end - start)

    # references swapped or one pin stuck
    if span_mv <= 0:
        raise TrimError(f"full scale of {span_mv:.2f} mV has the wrong sign; the references may be swapped")

    code = present + round((TARGET_MV - span_mv) / step_mv)
    if not 0 <= code < CODES:
        raise TrimError(f"full scale of {span_mv:.2f} mV needs code {code}, outside 0 to {CODES - 1}")
    return code


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m nyala_slope.trim RAMP_CODE0_V RAMP_CODE255_V", file=sys.stderr)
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
