# ============================================================================
# linearity.py  decision levels, INL and DNL from conversions
# ============================================================================
"""Decision levels of the piecewise ramp from a sweep of conversions.

A conversion is a pixel step dV in LSB and the code that it gave. Decision
level c (1 to 255) is the step at which the code reaches c, placed midway
between the last step below it and the first step at or above it. The
common offset is the error of level 64. INL is the error of each level from
L(c) after the common offset is removed, in local steps, the finer of the
two code widths beside the level. Missing and out-of-order codes are
counted apart by faults().
"""

import math

CODES = 256
OFFSET_CODE = 64


class LinearityError(ValueError):
    """A sweep that cannot give decision levels."""


def ideal_level(code):
    """L(c) in LSB."""
    if code <= 128:
        return code
    if code <= 192:
        return 128 + 2 * (code - 128)
    return 256 + 4 * (code - 192)


def ideal_code(step):
    """Code of a pixel step in LSB, the count of levels L(c) at or below it."""
    return sum(1 for code in range(1, CODES) if ideal_level(code) <= step)


def code_width(code):
    """Width of a code in LSB."""
    if code < 128:
        return 1
    if code < 192:
        return 2
    return 4


def local_step(code):
    """Local step of decision level c in LSB."""
    return min(code_width(code - 1), code_width(code))


def parse(lines):
    """Conversions from 'conversion STEP CODE' lines; other lines are skipped."""
    conversions = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "conversion":
            continue
        if len(fields) != 3:
            raise LinearityError(f"line {number} is garbled: {line.strip()!r}")
        try:
            step = float(fields[1])
            code = int(fields[2])
        except ValueError:
            raise LinearityError(f"line {number} is garbled: {line.strip()!r}") from None
        if not math.isfinite(step) or not 0 <= code < CODES:
            raise LinearityError(f"line {number} is out of range: {line.strip()!r}")
        conversions.append((step, code))
    if not conversions:
        raise LinearityError("no conversions")
    return conversions


def faults(conversions):
    """Missing codes, and conversions whose code falls below an earlier one."""
    ordered = sorted(conversions)
    seen = {code for _, code in ordered}
    missing = [code for code in range(CODES) if code not in seen]
    out_of_order = []
    highest = -1
    for step, code in ordered:
        if code < highest:
            out_of_order.append((step, code))
        highest = max(highest, code)
    return missing, out_of_order


def decision_levels(conversions):
    """Level of each code 1 to 255 in LSB.

    Codes are taken in the order of the steps, each conversion counting as
    the highest code read so far, so a code that is never read gets the
    level of the code above it and a code read out of order moves no level.
    """
    ordered = sorted(conversions)
    levels = {}
    highest = ordered[0][1]
    for (step_below, _), (step_above, code_above) in zip(ordered, ordered[1:]):
        for code in range(highest + 1, code_above + 1):
            levels[code] = (step_below + step_above) / 2
        highest = max(highest, code_above)
    unreached = [code for code in range(1, CODES) if code not in levels]
    if unreached:
        raise LinearityError(f"the sweep places no level for codes {unreached[:8]}")
    return levels


def linearity(conversions):
    """INL and DNL of the sweep, each the worst with its code."""
    levels = decision_levels(conversions)
    offset = levels[OFFSET_CODE] - ideal_level(OFFSET_CODE)

    inl = {code: (levels[code] - offset - ideal_level(code)) / local_step(code)
           for code in range(1, CODES)}
    dnl = {code: (levels[code + 1] - levels[code]) / code_width(code) - 1
           for code in range(1, CODES - 1)}

    inl_code = max(inl, key=lambda code: abs(inl[code]))
    dnl_code = max(dnl, key=lambda code: abs(dnl[code]))
    return {
        "offset_lsb": offset,
        "inl_steps": abs(inl[inl_code]),
        "inl_signed_steps": inl[inl_code],
        "inl_code": inl_code,
        "dnl_steps": abs(dnl[dnl_code]),
        "dnl_signed_steps": dnl[dnl_code],
        "dnl_code": dnl_code,
        "levels": levels,
        "inl": inl,
    }


def sweep_steps(per_step=16, low=-4, high=516):
    """Pixel steps in LSB, per_step of them in every local step."""
    steps = []
    step = low + 0.5 / per_step
    while step < high:
        steps.append(step)
        step += code_width(min(CODES - 1, max(0, _code_at(step)))) / per_step
    return steps


def _code_at(step):
    code = 0
    while code < CODES - 1 and ideal_level(code + 1) <= step:
        code += 1
    return code
