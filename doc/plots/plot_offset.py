#!/usr/bin/env python3
# ============================================================================
# plot_offset.py  comparator offset of the mismatch samples
# ============================================================================
"""Plot the offset of every mismatch sample at both ends of the range.

Usage: python3 doc/plots/plot_offset.py SPEC_OFFSET_DIR OUTPUT_PNG TITLE
SPEC_OFFSET_DIR holds one CORNER_sample_N folder with its run.log for every
sample. The corners, the sample count and the limits are those of the offset
row in signoff/slope_adc.limits.toml.
"""

import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "slope_adc.limits.toml"
ENDS = (("offset_dv0_mv", "dV = 0"), ("offset_dv1_mv", "dV = 1.0 V"))


def offset_row():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("name") == "offset"]
    if len(rows) != 1:
        raise SystemExit(f"plot_offset: {LIMITS} must hold one offset row, found {len(rows)}")
    return rows[0]


def read_sample(folder):
    """Offsets at both ends from the run log of one sample, in mV."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise SystemExit(f"plot_offset: cannot read {log}: {error.strerror}") from None

    values = []
    for name, _ in ENDS:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            reason = "; ".join(re.findall(r"^offset: .*$", text, re.M)) or "the run may not have finished"
            raise SystemExit(f"plot_offset: {log} holds {len(found)} values of {name} ({reason})")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"plot_offset: {log} gives {name} = {found[0]}")
        values.append(value)
    return values


def read_offsets(directory, corners, samples):
    """Offsets per corner and end, every sample present or the run refused."""
    directory = Path(directory)
    if not directory.is_dir():
        raise SystemExit(f"plot_offset: {directory} is not a folder")

    expected = {f"{corner}_sample_{number}" for corner in corners for number in range(1, samples + 1)}
    present = {path.name for path in directory.iterdir() if "_sample_" in path.name}
    missing = sorted(expected - present)
    if missing:
        raise SystemExit(f"plot_offset: {len(missing)} of {len(expected)} samples missing in {directory}, "
                         f"first {missing[0]}")
    unexpected = sorted(present - expected)
    if unexpected:
        raise SystemExit(f"plot_offset: {directory} holds samples outside the offset row, first {unexpected[0]}")

    offsets = {}
    for corner in corners:
        readings = [read_sample(directory / f"{corner}_sample_{number}") for number in range(1, samples + 1)]
        offsets[corner] = [[reading[end] for reading in readings] for end in range(len(ENDS))]
    return offsets


def main(arguments):
    if len(arguments) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    directory, output, title = arguments
    row = offset_row()
    corners, samples = row["corners"], row["samples"]
    offsets = read_offsets(directory, corners, samples)

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 4.4), sharey=True)
    spread = [0.08 * ((number % 5) - 2) for number in range(samples)]

    for end, (axis, (_, label)) in enumerate(zip(axes, ENDS)):
        for position, corner in enumerate(corners):
            values = offsets[corner][end]
            mean = statistics.fmean(values)
            sigma = statistics.stdev(values)

            # samples, mean and 3 sigma
            axis.plot([position + shift for shift in spread], values, "o", ms=3,
                      color="tab:blue", alpha=0.6, label="sample" if position == 0 else None)
            axis.hlines(mean, position - 0.3, position + 0.3, color="black", lw=1.2,
                        label="mean" if position == 0 else None)
            axis.hlines([mean - 3 * sigma, mean + 3 * sigma], position - 0.22, position + 0.22,
                        color="tab:red", lw=1.2, label="mean \u00b1 3 sigma" if position == 0 else None)
            axis.vlines(position, mean - 3 * sigma, mean + 3 * sigma, color="tab:red", lw=0.6)
            axis.text(position, row["min"] + 0.35, f"\u03c3 {sigma:.2f}", ha="center", fontsize=7)

        # limits of the offset row
        for limit in (row["min"], row["max"]):
            axis.axhline(limit, color="tab:orange", lw=1, ls="--",
                         label="limit" if limit == row["max"] else None)
        axis.set_xticks(range(len(corners)))
        axis.set_xticklabels(corners, fontsize=8)
        axis.set_xlim(-0.6, len(corners) - 0.4)
        axis.set_title(label, fontsize=9)
        axis.grid(axis="y", alpha=0.3)

    axes[0].set_ylim(row["min"] - 0.6, row["max"] + 0.6)
    axes[0].set_ylabel("offset at PIX, mV")
    axes[0].legend(loc="upper center", bbox_to_anchor=(0.5, 0.9), ncol=2, fontsize=7)
    figure.suptitle(f"{title} ({samples} samples a corner)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
