#!/usr/bin/env python3
# ============================================================================
# plot_boundaries.py  sampled RAMP around both slope boundaries
# ============================================================================
"""Plot the sampled RAMP levels around the two slope boundaries.

Usage: python3 doc/plots/plot_boundaries.py RAMP_LEVELS_TXT OUTPUT_PNG TITLE
RAMP_LEVELS_TXT is sweep_ramp.txt in the run folder of the conv bench.
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from nyala_slope.linearity import CODES, OFFSET_CODE, ideal_level  # noqa: E402

LSB = 1 / 512
WINDOWS = ((128, range(120, 137)), (192, range(184, 201)))


def ramp_levels(path):
    """RAMP(c) - RAMP(0) in LSB for every code."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SystemExit(f"plot_boundaries: cannot read {path}: {error.strerror}") from None

    volts = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            code, value = int(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise SystemExit(f"plot_boundaries: {path} line {number} is garbled: {line.strip()!r}") from None
        if len(fields) != 2 or not math.isfinite(value):
            raise SystemExit(f"plot_boundaries: {path} line {number} is garbled: {line.strip()!r}")
        volts[code] = value

    missing = [code for code in range(CODES) if code not in volts]
    if missing:
        raise SystemExit(f"plot_boundaries: {path} has no level for codes {missing[:8]}")
    return {code: (volts[code] - volts[0]) / LSB for code in range(CODES)}


def errors(levels):
    """Error from L(c) in LSB, with the error of level 64 removed."""
    offset = levels[OFFSET_CODE] - ideal_level(OFFSET_CODE)
    return {code: levels[code] - offset - ideal_level(code) for code in levels}


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    path, output, title = arguments
    levels = ramp_levels(path)
    error = errors(levels)

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.4), sharex="col",
                                gridspec_kw={"height_ratios": [2, 1]})
    limit = max(0.5, 1.2 * max(abs(error[code]) for _, window in WINDOWS for code in window))

    for column, (boundary, window) in enumerate(WINDOWS):
        codes = list(window)
        top, bottom = axes[0][column], axes[1][column]

        # levels against the ideal
        top.step(codes, [ideal_level(code) for code in codes], where="post",
                 color="0.6", lw=1, label="ideal L(c)")
        top.plot(codes, [levels[code] for code in codes], "o", ms=3.5,
                 color="tab:blue", label="sampled")
        top.set_title(f"boundary at code {boundary}", fontsize=9)
        if column == 0:
            top.set_ylabel("RAMP(c) - RAMP(0), LSB")
            top.legend(loc="upper left", fontsize=8)

        # error after the common offset
        bottom.bar(codes, [error[code] for code in codes], width=0.6, color="tab:red")
        bottom.axhline(0, color="0.4", lw=0.6)
        bottom.set_ylim(-limit, limit)
        bottom.set_xlabel("code c")
        if column == 0:
            bottom.set_ylabel("error, LSB")

        for axis in (top, bottom):
            axis.axvline(boundary, color="grey", lw=0.5, ls=":")
            axis.grid(alpha=0.3)
        bottom.set_xticks(codes[::4])

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
