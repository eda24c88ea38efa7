#!/usr/bin/env python3
# ============================================================================
# conv.py  whole circuit once a corner, with its trim and model
# ============================================================================
"""Every whole-circuit figure of a corner from one frame.

The production trim reads its two reference conversions at 27 C and 1.8 V
with the corner's process (benches/trim.py) and chooses the trim code. One
frame of benches/conv.sp then runs at that code at the corner, while the
model's block runs (benches/model.py) and the trim's checks at the corner
take a second ngspice process beside it. The frame gives the codes, the
boundary levels and the power; the model gives INL, missing codes and
order, and converts the conv inputs to compare with the frame.

    python3 benches/conv.py
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import decks  # noqa: E402
import frame  # noqa: E402
import model  # noqa: E402
import trim as trim_bench  # noqa: E402
from nyala_slope import linearity  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "conv.sp"
COLUMNS = 8

# Corner parameters that move the outer range columns (dV = -5 and 530 LSB)
# onto other pixel levels, for checks outside sign-off.
PROBES = {4: "SIGNOFF_PROBE_LOW", 7: "SIGNOFF_PROBE_HIGH"}


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def step_line(column):
    return re.compile(rf"^\.param\s+dv{column}\s*=\s*(\S+)\s*$", re.M | re.I)


def conv_steps(text):
    """dV of the eight conv columns in LSB, from the deck's text."""
    steps = []
    for column in range(COLUMNS):
        match = step_line(column).search(text)
        if not match:
            raise SystemExit(f"conv: the deck sets no dv{column}")
        steps.append(float(match.group(1)))
    return steps


def probed(text, environment):
    """The deck with the probe levels that the corner gives, if any."""
    for column, name in PROBES.items():
        if environment.get(name):
            text, count = step_line(column).subn(f".param dv{column} = {float(environment[name]):g}", text)
            if count != 1:
                raise SystemExit(f"conv: the deck must set dv{column} once, found {count}")
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_frame(text):
    """The frame's 'name = number' lines, and its misses as text."""
    output = decks.ngspice("conv", text)
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M):
        values[match.group(1)] = float(match.group(2))
    notes = [line for line in output.splitlines() if line.startswith("conv:")]
    return values, notes


def block_runs(header, netlist, code, typical):
    """The model's block runs and the trim's checks, one ngspice run at a time."""
    levels = model.ramp_levels(header, netlist, code)
    column = model.column_parameters(header, netlist)
    trim_figures = trim_bench.corner_checks(header, typical, code)
    return levels, column, trim_figures


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
FRAME_FIGURES = ("power_mw", "chain_gain_dark", "chain_gain_bright",
                 "chain_gain_b64", "chain_gain_b128", "chain_gain_b256",
                 "level64_steps", "level128_steps", "level256_steps",
                 "common_offset_mv", "b1_error_steps", "b2_error_steps")


def code_figures(codes, steps):
    """Code errors against the ideal transfer and the steps across both boundaries."""
    lines = []
    worst = 0
    for column, (read, step) in enumerate(zip(codes, steps)):
        expected = linearity.ideal_code(step)
        worst = max(worst, abs(read - expected))
        if read != expected:
            lines.append(f"miss: column {column} at {step:g} LSB read {read}, expected {expected}")
    lines += [f"code_error_max = {worst}",
              f"b1_code_step = {codes[1] - codes[0]}",
              f"b2_code_step = {codes[3] - codes[2]}"]
    return lines


def main():
    if decks.environment_missing("conv"):
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = decks.header_text()

    typical, code = trim_bench.production_code("conv", header)
    if code is None:
        return 1
    print(f"trim_code = {code}")

    text = probed(frame.frame_deck(DECK, header, netlist, code), os.environ)
    steps = conv_steps(text)

    # two ngspice processes at most: the frame, and the block runs in turn
    with ThreadPoolExecutor(max_workers=1) as pool:
        frame_run = pool.submit(run_frame, text)
        levels, column, trim_figures = block_runs(header, netlist, code, typical)
        values, notes = frame_run.result()

    # frame
    for name in FRAME_FIGURES:
        if name in values:
            print(f"{name} = {values[name]:.6g}")
    for note in notes:
        print(note)
    codes = [values.get(f"code{number}") for number in range(COLUMNS)]

    # A DOUT word between two whole numbers was read while it changed.
    if None not in codes and any(abs(value - round(value)) > 0.01 for value in codes):
        print(f"conv: DOUT words {codes} are not whole numbers", file=sys.stderr)
        codes = [None]
    if None in codes:
        print("conv: the frame gave no codes", file=sys.stderr)
    else:
        codes = [round(value) for value in codes]
        for number, value in enumerate(codes):
            print(f"code{number} = {value}")
        for line in code_figures(codes, steps):
            print(line)

    # trim at the corner
    if trim_figures is not None:
        for name, value in trim_figures.items():
            print(f"{name} = {value:.4f}")

    # model, from the same corner's block runs
    for name, value in column.items():
        print(f"{name} = {value:.5f}")
    print(f"full_scale_mv = {1e3 * (levels[255] - levels[0]):.3f}")
    try:
        figures = model.sweep_figures(work, levels, column)
    except linearity.LinearityError as error:
        print(f"conv: model sweep, {error}", file=sys.stderr)
        figures = None
    if figures is not None:
        for name, value in figures.items():
            print(f"{name} = {value}")

    modelled = [code for _, code in model.convert(work, levels, column, steps, columns=COLUMNS, name="agreement")]
    print("steps_lsb: " + " ".join(f"{step:g}" for step in steps))
    print("model: " + " ".join(str(value) for value in modelled))
    if None not in codes:
        print("transistors: " + " ".join(str(value) for value in codes))
        print(f"max_diff_codes = {max(abs(a - b) for a, b in zip(codes, modelled))}")

    # CPU time of the ngspice runs, the frame apart from the rest
    seconds = decks.CPU_SECONDS
    print(f"read_cpu_min = {seconds.get('read', 0) / 60:.2f}")
    print(f"frame_cpu_min = {seconds.get('conv', 0) / 60:.2f}")
    print(f"blocks_cpu_min = {sum(value for name, value in seconds.items() if name not in ('read', 'conv')) / 60:.2f}")

    complete = None not in codes and trim_figures is not None and figures is not None
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
