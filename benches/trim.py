#!/usr/bin/env python3
# ============================================================================
# trim.py  production full-scale trim through one column
# ============================================================================
"""Production full-scale trim, a bench of its own at the crossings.

Two reference conversions go through the ramp generator and one column
with TRIM at 32, at 27 C and 1.8 V with the corner's process models. With
the DAC parked at code 0 and then at code 255, a pixel staircase finds the
pixel fall at which the column trips. The difference of the two trip points
is the column's full scale, and the code is chosen from it. The same two
conversions are then run at the corner's own temperature and supply, at
TRIM 32 and at the chosen code. The step between adjacent trim codes is
read from RAMP in hold mode over every code.

The conv bench imports this module, reads the trim once with
read_typical() and runs corner_checks() beside its frame.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))
import decks  # noqa: E402
from decks import (EDGE, corner_vdd, edge_points, environment_missing, header_text,  # noqa: E402
                   nanoseconds, run, set_code, set_trim, static_sources, subckt, typical_header)
from nyala_slope.trim import (CODES, PRESENT, TARGET_MV, TrimError, choose_code,  # noqa: E402
                              decision_level, largest_step)

# ----------------------------------------------------------------------------
# Conversion timing and pixel sweeps
# ----------------------------------------------------------------------------
# The pixel moves just after each falling edge of LCLK, so that the 10 ns
# pixel line and the preamp settle for nearly a whole clock before the next
# decision.
TCLK     = 50e-9
RESET    = 1.30
T_AZI    = 6 * TCLK
T_AZM    = 7 * TCLK
T_AZO    = 8 * TCLK
# The sequencer takes hold one clock after AZO falls and holds SR_RST high
# for 16 clocks whenever it parks or moves the DAC, and each staircase
# starts when SR_RST falls.
CLEAR    = 16 * TCLK
T_SWEEP  = T_AZO + TCLK + CLEAR
SETTLE   = CLEAR
READ     = 1e-9
TRIP_AT  = 20e-9

# (centre, step, count) of each staircase in volts of pixel fall. The fall
# starts (count - 1)/2 steps above the centre and drops one step a clock.
# The code 255 staircase spans 33 mV each way, the trim range of about
# 25 mV with a fifth to spare, so a part whose references are a few percent
# off still gives a trip point. After the code switch, RAMP still creeps
# down by about 0.1 mV over the following microsecond, which reads full
# scale about 0.06 mV long at tt; waiting it out costs far more than it is
# worth at 0.8 mV a trim code.
SWEEPS = {
    "code0":   (0.0,             2e-3, 8),
    "code255": (TARGET_MV * 1e-3, 3e-3, 23),
}


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# In the sequencer the hold input parks the DAC at code 255. The bench
# drives G[7:0] itself instead, as the hold-mode readings always have.
# G[6:0] stay low through 1 kohm and G7 rises through the control driver,
# which gives Gray 1000_0000. The row's other pixels rest at their reset
# level behind the lumped column load, whose clamps follow AZI, and the
# column sits at the far end of its line.
CONVERSION_BENCH = """
Vdd   vdda 0 {vdd}
Vss   vssa 0 0
Vhi   hi   0 {vrefhi}
Rhi   hi   refhi 2
Vlo   lo   0 0.15
Rlo   lo   reflo 2
Vclk  clks 0 pulse({vdd} 0 {half} {edge} {edge} {high} {tclk})
Rclk  clks clk 50
{code_bits}
Vg7   g7src 0 pwl({code_points})
Xdg7  g7src g7 vdda driver
{trim_bits}

Vazi  azisrc 0 pwl({azi_points})
Vazm  azmsrc 0 pwl({azm_points})
Vazo  azosrc 0 pwl({azo_points})
Vsr   srsrc  0 pwl({sr_points})
Xdazi azisrc azi vdda driver
Xdazm azmsrc azm vdda driver
Xdazo azosrc azo vdda driver
Xdsr  srsrc  sr  vdda driver

Vpix  pixsrc 0 pwl({pixel_points})
Rpix  pixsrc pix 10k
Cpix  pix 0 1p
Vpixl pixl 0 {reset}

Xramp vdda vssa refhi reflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ ramp lclk vbp vbn vcmi vcml ramp_gen
Xload ramp rampc lclk lclkc azi pixl vcmi vdda vssa column_load
Xbload vbp vbn vcmi vcml vbpfar azi azm azo vdda vssa column_bias_load
Xcol  vdda vssa pix rampc azi azm azo lclkc sr vbp vbn vcmi vcml trip column
.option num_threads=1
"""


# ----------------------------------------------------------------------------
# Reference conversions
# ----------------------------------------------------------------------------
class Plan:
    """Times and pixel levels of the two reference conversions."""

    def __init__(self):
        self.sweeps = {}
        start = T_SWEEP
        for number, (name, (centre, step, count)) in enumerate(SWEEPS.items()):
            if number:
                start += TCLK + SETTLE
            falls = [centre + (count - 1) / 2 * step - index * step for index in range(count)]
            self.sweeps[name] = (start, falls)
            start += count * TCLK
        self.t_code = self.sweeps["code255"][0] - SETTLE
        self.stop = start

    def decision(self, name, index):
        """Falling edge of LCLK at which step index is decided."""
        start, _ = self.sweeps[name]
        return start + index * TCLK + TCLK / 2

    def pixel_points(self):
        # The pixel falls to the code 255 staircase half a clock before the
        # DAC switches, so that the summing gate dips rather than rises.
        points = [(0, RESET)]
        for number, (name, (start, falls)) in enumerate(self.sweeps.items()):
            first = self.t_code - TCLK / 2 if number else start - TCLK
            for index, fall in enumerate(falls):
                at = first if index == 0 else self.decision(name, index - 1) + 2e-9
                points += [(at, points[-1][1]), (at + EDGE, RESET - fall)]
        return " ".join(f"{nanoseconds(time)} {volts:.7f}" for time, volts in points)

    def reset_points(self, vdd):
        points = [(0, vdd)]
        for start, falls in self.sweeps.values():
            end = start + len(falls) * TCLK
            points += [(start, vdd), (start + EDGE, 0), (end, 0), (end + EDGE, vdd)]
        return " ".join(f"{nanoseconds(time)} {volts:g}" for time, volts in points)


def conversion_deck(header, title, trim_code, vdd, plan):
    netlist = os.environ["SIGNOFF_NETLIST"]
    bench = CONVERSION_BENCH.format(
        vdd=vdd, vrefhi=decks.VREFHI, half=nanoseconds(TCLK / 2), edge=nanoseconds(EDGE),
        high=nanoseconds(TCLK / 2 - EDGE), tclk=nanoseconds(TCLK),
        code_bits=static_sources("b", "b", "g", range(7)),
        code_points=edge_points(plan.t_code, 0, vdd),
        trim_bits=static_sources("t", "ts", "t", range(6)),
        azi_points=edge_points(T_AZI, vdd, 0), azm_points=edge_points(T_AZM, vdd, 0),
        azo_points=edge_points(T_AZO, vdd, 0),
        sr_points=plan.reset_points(vdd), pixel_points=plan.pixel_points(), reset=RESET)

    control = [set_trim(trim_code, vdd),
               "save v(pix) v(trip) v(xcol.decp) v(xcol.decn)",
               f"tran 1n {nanoseconds(plan.stop)}",
               "",
               "* inputs while the gates are clamped",
               "let pix0 = -1000",
               f"meas tran pix0 find v(pix) at={nanoseconds(T_AZI - 10e-9)}",
               'echo "pix0 = $&pix0"',
               "let fall = pix0 - v(pix)",
               "let vdec = v(xcol.decp) - v(xcol.decn)"]

    # every point from find at a fixed time, preset so that a failed meas reads as missing
    for name, (start, falls) in plan.sweeps.items():
        control.append(f"* {name} staircase")
        probes = [("trip", "v(trip)", start - EDGE)]
        for index in range(len(falls)):
            at = plan.decision(name, index)
            probes += [(f"fall_{index}", "fall", at - READ), (f"vdec_{index}", "vdec", at - READ),
                       (f"trip_{index}", "v(trip)", at + TRIP_AT)]
        for label, vector, at in probes:
            control += [f"let {name}_{label} = -1000",
                        f"meas tran {name}_{label} find {vector} at={nanoseconds(at)}",
                        f'echo "{name}_{label} = $&{name}_{label}"']
    return "\n".join([
        title,
        header,
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'column_load.spice'}",
        f".include {ROOT / 'benches' / 'control_driver.spice'}",
        subckt("ramp_gen.spice", "ramp_gen"),
        subckt("column.spice", "column"),
        bench,
        ".control",
        "\n".join(control),
        ".endc",
        ".end",
        "",
    ])


def trip_point(values, name, count, vdd):
    """Pixel fall at the decision level of one staircase, None when not found."""
    def series(label):
        readings = [values.get(f"{name}_{label}_{index}") for index in range(count)]
        return [None if value is None or value < -100 else value for value in readings]

    trip_low = values.get(f"{name}_trip")
    if trip_low is not None and trip_low < -100:
        trip_low = None
    return decision_level(series("fall"), series("vdec"), series("trip"), trip_low, vdd / 2)


def convert(name, header, trim_code, title, runner=run):
    """Trip points at codes 0 and 255 in volts of pixel fall, None where missing."""
    vdd = corner_vdd(header)
    plan = Plan()
    values = runner(name, conversion_deck(header, title, trim_code, vdd, plan))
    if abs(values.get("pix0", -1000) - RESET) > 0.01:
        return None, None
    return tuple(trip_point(values, sweep, len(falls), vdd)
                 for sweep, (_, falls) in plan.sweeps.items())


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def read_typical(header):
    """Trip points at codes 0 and 255 with trim 32 at 27 C and 1.8 V.

    header is the text of the corner's $SIGNOFF_HEADER. Returns the two
    pixel falls in volts, None for a trip point that the run did not give.
    Corners of one process share the reading within a sign-off run.
    """
    return convert("read", typical_header(header), PRESENT, "trim conversions at 27 C and 1.8 V",
                   runner=decks.shared_run)


def production_code(bench, header):
    """The typical trip points and the trim code chosen from them.

    The code is None, with a message, when the trim refuses the reading.
    """
    typical = read_typical(header)
    report("typ", typical)
    try:
        return typical, choose_code(*typical)
    except TrimError as error:
        print(f"{bench}: trim refused, {error}", file=sys.stderr)
        return typical, None


def sweep_corner(header):
    """Full scale of RAMP at every trim code at the corner, in mV."""
    vdd = corner_vdd(header)

    # gmin stepping from the start and KLU, as in the DAC's level bench; each
    # op's plot is destroyed first, so that a failed op leaves no stale level
    lines = ["option noopiter klu"]
    for code in range(CODES):
        lines += [set_trim(code, vdd),
                  set_code(0, vdd), "destroy all", "op", "let r0 = v(ramp)", 'set start = "$&r0"',
                  set_code(255, vdd), "destroy all", "op", "let fs = 1e3*(v(ramp) - $start)",
                  f'echo "fs_{code} = $&fs"']
    values = run("sweep", decks.ramp_deck(header, "trim sweep of RAMP at the corner", "\n".join(lines)))
    full_scale = []
    for code in range(CODES):
        if f"fs_{code}" not in values:
            raise SystemExit(f"trim: no full scale for trim code {code}")
        full_scale.append(values[f"fs_{code}"])
    return full_scale


def report(label, trips):
    for reference, volts in zip(("code0", "code255"), trips):
        if volts is not None:
            print(f"trip_{reference}_{label}_mv = {1e3 * volts:.4f}")


def corner_checks(header, typical, code):
    """Full-scale errors before and after trim, and the step, at the corner.

    typical holds the trip points read at 27 C and 1.8 V, which stand for
    the corner's own at trim code 32 when the corner is that condition.
    Returns the figures by name, or None when a trip point is missing.
    """
    if typical_header(header) == header:
        present = typical
    else:
        present = convert("corner_present", header, PRESENT, "trim conversions at the corner, code 32")
    report("pre", present)
    chosen = convert("corner_chosen", header, code, f"trim conversions at the corner, code {code}")
    report("trim", chosen)
    missing = [label for label, trips in ((f"code {PRESENT}", present), (f"code {code}", chosen))
               if None in trips]
    if missing:
        print(f"trim: no trip point at the corner at trim {' and '.join(missing)}", file=sys.stderr)
        return None

    # the step between codes is read from RAMP, one operating point a code
    return {
        "fs_error_pre_mv": 1e3 * (present[1] - present[0]) - TARGET_MV,
        "fs_error_mv": 1e3 * (chosen[1] - chosen[0]) - TARGET_MV,
        "step_mv": largest_step(sweep_corner(header)),
    }


def main():
    if environment_missing("trim"):
        return 2
    header = header_text()

    typical, code = production_code("trim", header)
    if code is None:
        return 1

    figures = corner_checks(header, typical, code)
    if figures is None:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
