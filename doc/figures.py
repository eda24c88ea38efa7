#!/usr/bin/env python3
# ============================================================================
# figures.py  per-corner figures of a sign-off run
# ============================================================================
"""Print the figures of a sign-off run's benches as one reStructuredText table.

Usage: python3 doc/figures.py SPEC_DIR
SPEC_DIR is build/signoff/slope_adc/spec of a `signoff run`. Each figure is
read from the 'name = value' lines of a bench's command.log or run.log at
each corner; the offset samples are summed up as mean and sigma. A figure
that a run did not print shows as a dash.
"""

import re
import statistics
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
IDEAL_CODES = [127, 128, 191, 192, 0, 64, 217, 255]
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)

# (label, bench, figure, format)
ROWS = [
    ("trim code chosen at 27 C, 1.8 V", "conv", "trim_code", "{:.0f}"),
    ("conv codes, 8 columns", "conv", None, None),
    ("boundary 1 error, steps", "conv", "b1_error_steps", "{:+.2f}"),
    ("boundary 2 error, steps", "conv", "b2_error_steps", "{:+.2f}"),
    ("chain gain from PIX (noise)", "noise", "chain_gain_dv0", "{:.1f}"),
    ("output time constant, ns", "noise", "output_tau_ns", "{:.1f}"),
    ("input noise, mV rms", "noise", "input_noise_mv", "{:.2f}"),
    ("kT/C of the AZO sample, mV", "noise", "ktc_noise_mv", "{:.3f}"),
    ("code 0 trip point, mV", "conv", "trip_code0_trim_mv", "{:+.2f}"),
    ("code 255 trip point, mV", "conv", "trip_code255_trim_mv", "{:.2f}"),
    ("full scale before trim, mV", "conv", "fs_error_pre_mv", "{:+.2f}"),
    ("full scale after trim, mV", "conv", "fs_error_mv", "{:+.2f}"),
    ("trim step, mV", "conv", "step_mv", "{:.2f}"),
    ("phase margin, deg", "buffer_ac", "pm_deg", "{:.1f}"),
    ("crossover, MHz", "buffer_ac", "crossover_mhz", "{:.1f}"),
    ("master current, uA", "startup", "ibias_ua", "{:.2f}"),
    ("power-up time, far-end tail, us", "startup", "powerup_us", "{:.0f}"),
    ("latch and SR latch delay, 1 mV, ns", "latch_delay", "latch_delay_ns", "{:.1f}"),
    ("power, mW", "conv", "power_mw", "{:.3f}"),
    ("INL (model), local steps", "conv", "inl_steps", "{:.2f}"),
    ("INL at code (model)", "conv", "inl_code", "{:.0f}"),
    ("DNL (model), code widths", "conv", "dnl_steps", "{:.2f}"),
    ("model column gain", "conv", "column_gain", "{:.4f}"),
    ("model column offset, mV", "conv", "column_offset_mv", "{:+.2f}"),
    ("model preamp tau, ns", "conv", "preamp_tau_ns", "{:.1f}"),
    ("model trip delay, ns", "conv", "trip_delay_ns", "{:.1f}"),
    ("model against transistors, codes", "conv", "max_diff_codes", "{:.0f}"),
]


def figures(path):
    """name = value lines of one run folder's logs."""
    values = {}
    for name in ("command.log", "run.log"):
        log = path / name
        if log.is_file():
            for match in LINE.finditer(log.read_text(errors="replace")):
                values[match.group(1)] = float(match.group(2))
    return values


def offset_rows(spec):
    rows = []
    for end, label in (("offset_dv0_mv", "dV = 0"), ("offset_dv1_mv", "dV = 1 V")):
        means, sigmas = [], []
        for corner in CORNERS:
            samples = [figures(folder).get(end) for folder in sorted(spec.glob(f"offset/{corner}_sample_*"))]
            samples = [value for value in samples if value is not None]
            if len(samples) < 2:
                means.append("-")
                sigmas.append("-")
                continue
            means.append(f"{statistics.mean(samples):+.2f} ({len(samples)})")
            sigmas.append(f"{statistics.stdev(samples):.2f}")
        rows.append((f"offset at {label}, mean, mV (samples)", means))
        rows.append((f"offset at {label}, sigma, mV", sigmas))
    return rows


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 doc/figures.py SPEC_DIR", file=sys.stderr)
        return 2
    spec = Path(arguments[0])
    if not spec.is_dir():
        print(f"figures: no folder {spec}", file=sys.stderr)
        return 1
    table = []
    for label, bench, figure, form in ROWS:
        cells = []
        for corner in CORNERS:
            values = figures(spec / bench / corner)
            if figure is None:
                codes = [values.get(f"code{column}") for column in range(8)]
                if None in codes:
                    cells.append("-")
                elif [round(code) for code in codes] == IDEAL_CODES:
                    cells.append("ideal")
                else:
                    cells.append(" ".join(f"{code:.0f}" for code in codes))
            else:
                cells.append("-" if figure not in values else form.format(values[figure]))
        table.append((label, cells))
    table += offset_rows(spec)

    widths = [max(len(row[0]) for row in table + [("Figure", 0)])]
    widths += [max(len(row[1][index]) for row in table) for index in range(len(CORNERS))]
    widths = [max(width, len(head)) for width, head in zip(widths, ["Figure"] + CORNERS)]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(text.ljust(width) for text, width in zip(["Figure"] + CORNERS, widths)).rstrip())
    print(rule)
    for label, cells in table:
        print("  ".join(text.ljust(width) for text, width in zip([label] + cells, widths)).rstrip())
    print(rule)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
