#!/usr/bin/env python3
# ============================================================================
# dac_codes.py  DAC levels at every code through the model
# ============================================================================
"""Read RAMP at every DAC code and convert the model's sweep with it.

The ramp generator with its lumped column load is held at each code 0 to
255 in turn, at trim code 32, and RAMP is read from an operating point. The
model then converts the sweep of pixel steps with these levels and an ideal
column, so that a code that no input reads, or a conversion below an earlier
code, comes from the DAC alone.

    python3 benches/dac_codes.py
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import decks  # noqa: E402
import model  # noqa: E402
from nyala_slope import linearity  # noqa: E402
from nyala_slope.trim import PRESENT  # noqa: E402

IDEAL_COLUMN = {
    "column_gain":      1.0,
    "column_offset_mv": 0.0,
    "preamp_tau_ns":    0.0,
    "trip_delay_ns":    0.0,
}


def dac_levels(header):
    """RAMP at every code at trim code 32, in volts."""
    vdd = decks.corner_vdd(header)

    # Direct Newton fails from zero at nearly every code and costs more than
    # the gmin stepping that follows, so each op starts with gmin stepping.
    # With KLU as well the run takes a third of the time, with the same levels.
    lines = ["option noopiter klu", decks.set_trim(PRESENT, vdd)]

    # Every op opens a plot of its own. The plots are destroyed ahead of it,
    # so that an op that fails leaves no v(ramp) of the code before.
    for code in range(linearity.CODES):
        lines += [decks.set_code(code, vdd), "destroy all", "op",
                  "let level = v(ramp)", f'echo "level_{code} = $&level"']
    deck = decks.ramp_deck(header, "DAC levels at every code, trim code 32", "\n".join(lines))
    values = decks.run("dac_levels", deck)

    missing = [code for code in range(linearity.CODES) if f"level_{code}" not in values]
    if missing:
        raise SystemExit(f"dac_codes: RAMP was not read at codes {missing[:8]}")
    return [values[f"level_{code}"] for code in range(linearity.CODES)]


def main():
    if decks.environment_missing("dac_codes"):
        return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    levels = dac_levels(decks.header_text())

    conversions = model.convert(work, levels, IDEAL_COLUMN, linearity.sweep_steps())
    missing, out_of_order = linearity.faults(conversions)
    if missing or out_of_order:
        print(f"dac_codes: codes missing {missing[:16]}, out of order {out_of_order[:8]}")

    print(f"full_scale_mv = {1e3 * (levels[-1] - levels[0]):.3f}")
    print(f"missing_codes = {len(missing)}")
    print(f"out_of_order = {len(out_of_order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
