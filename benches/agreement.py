#!/usr/bin/env python3
# ============================================================================
# agreement.py  model against transistors on the conv inputs
# ============================================================================
"""Convert the eight conv inputs with the model and with the whole circuit.

Both run at the trim code that production chooses for the corner. The model
takes its parameters from the block runs of benches/model.py at the corner.
The whole circuit, with the comparator core extracted, runs benches/conv.sp
as the conv bench does. The frame runs beside the block runs, each in its
own ngspice process.

    python3 benches/agreement.py
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frame  # noqa: E402
import model  # noqa: E402
import trim as trim_bench  # noqa: E402
from nyala_slope.trim import TrimError, choose_code  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONV = ROOT / "benches" / "conv.sp"
COLUMNS = 8


def conv_steps():
    """dV of the eight conv columns in LSB, from the deck itself."""
    text = CONV.read_text()
    steps = []
    for column in range(COLUMNS):
        match = re.search(rf"^\.param\s+dv{column}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise SystemExit(f"agreement: {CONV.name} sets no dv{column}")
        steps.append(float(match.group(1)))
    return steps


def transistor_codes(header, netlist, code):
    values = trim_bench.run("conv", frame.frame_deck(CONV, header, netlist, code))
    missing = [column for column in range(COLUMNS) if f"code{column}" not in values]
    if missing:
        raise SystemExit(f"agreement: the frame gave no code for columns {missing}")
    return [round(values[f"code{column}"]) for column in range(COLUMNS)]


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"agreement: ${name} is not set", file=sys.stderr)
            return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = trim_bench.header_text()
    steps = conv_steps()

    code0, code255 = trim_bench.read_typical(header)
    try:
        code = choose_code(code0, code255)
    except TrimError as error:
        print(f"agreement: trim refused, {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=1) as pool:
        frame_run = pool.submit(transistor_codes, header, netlist, code)
        levels = model.ramp_levels(header, netlist, code)
        column = model.column_parameters(header, netlist)
        transistors = frame_run.result()

    models = [code for _, code in model.convert(work, levels, column, steps, columns=COLUMNS, name="agreement")]

    print(f"trim_code = {code}")
    print("steps_lsb: " + " ".join(f"{step:g}" for step in steps))
    print("transistors: " + " ".join(str(value) for value in transistors))
    print("model: " + " ".join(str(value) for value in models))
    for column, (transistor, modelled) in enumerate(zip(transistors, models)):
        print(f"transistor_code{column} = {transistor}")
        print(f"model_code{column} = {modelled}")
    print(f"max_diff_codes = {max(abs(a - b) for a, b in zip(transistors, models))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
