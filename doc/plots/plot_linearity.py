#!/usr/bin/env python3
# ============================================================================
# plot_linearity.py  INL and DNL of a model run
# ============================================================================
"""Plot INL and DNL from the model sweep of a conv bench run.

Usage: python3 doc/plots/plot_linearity.py SWEEP_LOG OUTPUT_PNG TITLE
SWEEP_LOG is sweep.log in the run folder of the conv bench.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from nyala_slope import linearity  # noqa: E402


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    log, output, title = arguments
    result = linearity.linearity(linearity.parse(Path(log).read_text().splitlines()))
    codes = sorted(result["inl"])
    dnl = [(result["levels"][code + 1] - result["levels"][code]) / linearity.code_width(code) - 1
           for code in codes[:-1]]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.step(codes, [result["inl"][code] for code in codes], where="mid", lw=0.8)
    top.set_ylabel("INL (local steps)")
    bottom.step(codes[:-1], dnl, where="mid", lw=0.8, color="tab:red")
    bottom.set_ylabel("DNL (code widths)")
    bottom.set_xlabel("decision level c")
    for axis in (top, bottom):
        axis.axvline(128, color="grey", lw=0.5, ls=":")
        axis.axvline(192, color="grey", lw=0.5, ls=":")
        axis.grid(alpha=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
