#!/usr/bin/env python3
# ============================================================================
# plot_transfer.py  conv codes against the ideal transfer function
# ============================================================================
"""Plot the codes of a conv run against the piecewise transfer function.

Usage: python3 doc/plots/plot_transfer.py RUN_LOG OUTPUT_PNG TITLE
The inputs dV are read from benches/conv.sp and the codes from the run log.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def level(code):
    """L(c) in LSB."""
    if code <= 128:
        return code
    if code <= 192:
        return 128 + 2 * (code - 128)
    return 256 + 4 * (code - 192)


def ideal_code(dv):
    return sum(1 for code in range(1, 256) if level(code) <= dv)


def inputs():
    text = (ROOT / "benches" / "conv.sp").read_text()
    found = dict(re.findall(r"^\.param dv(\d+) = (\S+)$", text, re.M))
    if any(str(column) not in found for column in range(8)):
        raise SystemExit("plot_transfer: benches/conv.sp does not set dv0 to dv7")
    return [float(found[str(column)]) for column in range(8)]


def codes(log):
    found = dict(re.findall(r"^code(\d)\s+=\s+(\S+)$", Path(log).read_text(), re.M))
    if sorted(found) != [str(column) for column in range(8)]:
        raise SystemExit(f"plot_transfer: {log} does not hold code0 to code7")
    return [float(found[str(column)]) for column in range(8)]


def main(log, output, title):
    dv = inputs()
    measured = codes(log)
    sweep = [step / 4 for step in range(-40, 2161)]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(sweep, [ideal_code(value) for value in sweep], color="0.6", linewidth=1, label="ideal")
    axes.plot(dv, measured, "o", color="tab:red", markersize=5, label="conv, DOUT")
    for boundary in (128, 256):
        axes.axvline(boundary, color="0.85", linewidth=0.8)
    axes.set_xlabel("pixel step dV (LSB of 1.953 mV)")
    axes.set_ylabel("code")
    axes.set_xlim(-10, 540)
    axes.set_ylim(-5, 260)
    axes.set_title(title, fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().split("\n")[2])
    main(*sys.argv[1:])
