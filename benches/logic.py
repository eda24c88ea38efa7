#!/usr/bin/env python3
# ============================================================================
# logic.py  Icarus run of the logic bench around the model
# ============================================================================
"""Compile and run benches/logic_bench.sv on the RTL and the ideal model.

The bench runs once for each trip delay of the model, so that TRIP reaches
the logic 40 ns and 49.5 ns after the rising edge. signoff runs it once, in
$SIGNOFF_DIR. By hand the run folder is given on the command line:

    python3 benches/logic.py build/logic

The figures failures and unknown_outputs are the sums over the runs, and
they are printed only when every run reached its end. A failed compile, a
crash, a $fatal or $error, or a log without both figures exits non-zero.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_bench.sv"
TOP = "logic_bench"
FIGURES = ("failures", "unknown_outputs")

# TRIP after the falling edge in ns: the latch budget, and 0.5 ns before the
# rising edge that samples it
TRIP_DELAYS_NS = ("15", "24.5")

# The bench runs in well under a second, so this only catches a hang.
TIMEOUT_S = 300

# Failed checks echoed to stderr; the whole log stays in the run folder
SHOWN_FAILURES = 40


class BenchError(Exception):
    pass


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    model = sorted((ROOT / "model").glob("*.sv"))
    if not rtl or not model or not BENCH.is_file():
        raise BenchError("the RTL, the model or benches/logic_bench.sv is missing")
    return [*rtl, *model, BENCH]


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran for more than {TIMEOUT_S} s")
    (folder / log).write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------
def figures(log):
    """The two figures, each printed exactly once as 'name = integer'."""
    problems = re.findall(r"^(?:ERROR|FATAL|Error|Fatal)\b.*$", log, re.M)
    if problems:
        raise BenchError("the bench reported an error: " + problems[0])
    values = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name}\s*=.*$", log, re.M)
        if len(lines) != 1:
            raise BenchError(f"the bench printed {len(lines)} lines for {name}, expected one")
        match = re.fullmatch(rf"{name} = (\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"unreadable figure line: {lines[0]!r}")
        values[name] = int(match.group(1))
    return values


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR") or (arguments[0] if len(arguments) == 1 else None)
    if not folder:
        print("usage: python3 benches/logic.py RUN_FOLDER (or set $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        iverilog = shutil.which("iverilog")
        vvp = shutil.which("vvp")
        if not iverilog or not vvp:
            raise BenchError("iverilog and vvp must be installed")
        image = folder / f"{TOP}.vvp"
        compiled = run([iverilog, "-g2012", "-Wall", "-s", TOP, "-o", str(image), *map(str, sources())],
                       folder, "compile.log")
        if re.search(r"\bsorry\b", compiled, re.I):
            raise BenchError("Icarus left part of the bench unsupported, see compile.log")
        values = dict.fromkeys(FIGURES, 0)
        failed = []
        for delay in TRIP_DELAYS_NS:
            log = run([vvp, "-n", str(image), f"+trip_delay_ns={delay}"], folder, f"{TOP}_trip_{delay}ns.log")
            for name, value in figures(log).items():
                values[name] += value
            failed += [f"trip delay {delay} ns: {line}" for line in log.splitlines()
                       if line.startswith(("FAIL", "UNKNOWN"))]
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in failed[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN_FAILURES:
        print(f"... {len(failed) - SHOWN_FAILURES} more in the logs of {folder}", file=sys.stderr)

    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
