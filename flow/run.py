#!/usr/bin/env python3
# ============================================================================
# run.py  stock OpenROAD flow on the ADC logic
# ============================================================================
"""Run the stock ORFS flow on slope_adc_logic and print its figures.

Usage: python3 flow/run.py [RUN_DIR] [--columns N]

RUN_DIR defaults to $SIGNOFF_DIR. Only the figure lines go to stdout; the
flow's own output is kept in RUN_DIR/flow.log.
"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
PLATFORM = "sky130hd"
DESIGN = "slope_adc_logic"
# The simulator benches share the machine, so the flow keeps to three threads.
NUM_CORES = 3


class FlowError(Exception):
    pass


def log(message):
    print(f"run.py: {message}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def run_flow(run_dir, columns):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # Clear a previous run's outputs, because make would otherwise keep stages
    # that a changed config.mk or SDC does not invalidate.
    for folder in ("objects", "logs", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)

    # The stock flow's stages are not safe to run in parallel, so the flow
    # must not join the job server of a make that called signoff.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["TMPDIR"] = "/tmp"

    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={BENCH_DIR / 'config.mk'}",
        f"WORK_HOME={run_dir}",
        f"NUM_CORES={NUM_CORES}",
        "finish",
    ]
    if columns:
        command.insert(-1, f"ADC_COLUMNS={columns}")
    log_path = run_dir / "flow.log"
    log(f"{' '.join(command)} > {log_path}")

    start = time.monotonic()
    with open(log_path, "w") as log_file:
        result = subprocess.run(command, env=env, stdout=log_file,
                                stderr=subprocess.STDOUT, cwd=run_dir)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow exited with {result.returncode}, see {log_path}")
    return wall, cpu


# ----------------------------------------------------------------------------
# Metrics
# ----------------------------------------------------------------------------
def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics file {path}: {error}")
    if key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name}: {key} is not a number ({value!r})")
    # OpenSTA reports an unconstrained design as a slack of about 1e30.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{path.name}: {key} = {value} is not a timed figure")
    return value


def count_drc_report(path):
    if not path.is_file():
        raise FlowError(f"missing DRC report {path}")
    text = path.read_text(errors="replace")
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def count_flops(path):
    """Flip-flops and latches of the final netlist."""
    if not path.is_file():
        raise FlowError(f"missing netlist {path}")
    pattern = r"^\s*sky130_fd_sc_hd__(?:df|edf|sdf|dlx|dlr)\w*\s"
    return len(re.findall(pattern, path.read_text(errors="replace"), re.MULTILINE))


def check_derates(path):
    if not path.is_file():
        raise FlowError(f"missing SDC {path}")
    derates = {}
    for match in re.finditer(r"^set_timing_derate\b.*-(early|late)\s+([0-9.]+)",
                             path.read_text(), re.MULTILINE):
        derates[match.group(1)] = float(match.group(2))
    if derates != {"early": 0.95, "late": 1.05}:
        raise FlowError(f"{path.name} has lost the 5% derates ({derates})")


def collect(run_dir):
    logs = run_dir / "logs" / PLATFORM / DESIGN / "base"
    reports = run_dir / "reports" / PLATFORM / DESIGN / "base"
    results = run_dir / "results" / PLATFORM / DESIGN / "base"

    check_derates(results / "6_final.sdc")

    violations = read_metric(logs / "5_2_route.json",
                             "detailedroute__route__drc_errors")
    listed = count_drc_report(reports / "5_route_drc.rpt")
    if listed != violations:
        raise FlowError(f"route metric gives {violations} violations, "
                        f"5_route_drc.rpt lists {listed}")

    final = logs / "6_report.json"
    figures = {
        "violations": int(violations),
        "setup_slack_ns": read_metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": read_metric(final, "finish__timing__hold__ws"),
    }
    cells = read_metric(final, "finish__design__instance__count__stdcell")
    flops = count_flops(results / "6_final.v")
    return figures, int(cells), flops


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--columns", type=int,
                        help="override ADC_COLUMNS of config.mk")
    args = parser.parse_args()
    if not args.run_dir:
        parser.error("give a run folder, or set SIGNOFF_DIR")

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        wall, cpu = run_flow(run_dir, args.columns)
        figures, cells, flops = collect(run_dir)
    except FlowError as error:
        log(f"error: {error}")
        return 1

    log(f"{cells} cells, {flops} flops, "
        f"wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
