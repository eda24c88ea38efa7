#!/usr/bin/env python3
# ============================================================================
# trim.py  production full-scale trim of the ramp generator
# ============================================================================
"""Production trim of the ramp generator, run by signoff once a corner.

The ramp is read in hold mode at DAC codes 0 and 255 with TRIM at 32, at
27 C and 1.8 V with the corner's process models and a tester load on RAMP.
The code is chosen from those two readings, and full scale, the reading at
code 255 less the reading at code 0, is then swept over every trim code at
the corner's own temperature and supply.

The whole-circuit benches import this module and call read_typical() to
run at the code that the trim chooses for their corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "python"))
from nyala_slope.trim import CODES, PRESENT, TARGET_MV, TrimError, choose_code  # noqa: E402

# ----------------------------------------------------------------------------
# Bench around ramp_gen
# ----------------------------------------------------------------------------
# The static Gray code and trim bits reach the pins through 1 kohm. The
# tester adds 30 pF beside the column load, which rests in its ramp state
# with the pixels at their reset level.
BENCH = """
Vdd   vdda 0 {{vdd}}
Vss   vssa 0 0
Vhi   hi   0 0.65
Rhi   hi   refhi 2
Vlo   lo   0 0.15
Rlo   lo   reflo 2
Vclk  clks 0 0
Rclk  clks clk 50
{code_bits}
{trim_bits}
Vazi  azi  0 0
Vpix  pixl 0 1.3
Xramp vdda vssa refhi reflo clk g7 g6 g5 g4 g3 g2 g1 g0 t5 t4 t3 t2 t1 t0
+ ramp lclk vbp vbn vcmi vcml ramp_gen
Xload ramp lclk azi pixl vcmi vdda vssa column_load
Ctest ramp vssa 30p
.option num_threads=1
"""


def ramp_gen_subckt():
    """The ramp_gen level without its .include lines, which the netlist replaces."""
    text = (ROOT / "spice" / "ramp_gen.spice").read_text()
    match = re.search(r"^\.subckt ramp_gen.*?^\.ends ramp_gen", text, re.S | re.M | re.I)
    if not match:
        raise SystemExit("trim: no ramp_gen subcircuit in spice/ramp_gen.spice")
    return match.group(0)


def static_sources(source, node, pin, count):
    """Static logic bits, each a source behind 1 kohm."""
    lines = []
    for bit in range(count):
        lines.append(f"V{source}{bit} {node}{bit} 0 0")
        lines.append(f"R{source}{bit} {node}{bit} {pin}{bit} 1k")
    return "\n".join(lines)


def set_code(code, vdd):
    """alter lines that set a DAC code."""
    gray = code ^ (code >> 1)
    return "\n".join(f"alter vb{bit} dc={vdd if gray >> bit & 1 else 0}" for bit in range(8))


def set_trim(code, vdd):
    return "\n".join(f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6))


def deck(header, title, control):
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        header,
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'column_load.spice'}",
        ramp_gen_subckt(),
        BENCH.format(code_bits=static_sources("b", "b", "g", 8), trim_bits=static_sources("t", "ts", "t", 6)),
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def header_text():
    return Path(os.environ["SIGNOFF_HEADER"]).read_text()


def typical_header(text):
    """The corner's process models at 27 C and 1.8 V."""
    text, temps = re.subn(r"^\.temp\s+\S+", ".temp 27", text, flags=re.M | re.I)
    text, vdds = re.subn(r"^(\.param\s+vdd\s*=\s*)\S+", r"\g<1>1.8", text, flags=re.M | re.I)
    if temps != 1 or vdds != 1:
        raise SystemExit(f"trim: header has {temps} .temp and {vdds} vdd lines, expected one each")
    return text


def corner_vdd(text):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise SystemExit("trim: header sets no vdd")
    return float(match.group(1))


def ngspice(name, text):
    """Run one deck in $SIGNOFF_DIR, keep its log and return its output."""
    work = Path(os.environ["SIGNOFF_DIR"])
    path = work / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=work,
                            capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        raise SystemExit(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def run(name, text):
    """Run one deck and return its 'name = number' lines."""
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", ngspice(name, text), re.M):
        values[match.group(1)] = float(match.group(2))
    return values


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def read_typical(header):
    """Step 1: RAMP at codes 0 and 255, trim 32, 27 C and 1.8 V.

    header is the text of the corner's $SIGNOFF_HEADER. Returns the two
    readings in volts, None for a reading that the run did not give.
    """
    control = "\n".join([
        set_trim(PRESENT, 1.8),
        set_code(0, 1.8), "op", "let r0 = v(ramp)",
        'echo "ramp_code0 = $&r0"',
        set_code(255, 1.8), "op", "let r255 = v(ramp)",
        'echo "ramp_code255 = $&r255"',
    ])
    values = run("read", deck(typical_header(header), "trim reading at 27 C and 1.8 V", control))
    return values.get("ramp_code0"), values.get("ramp_code255")


def sweep_corner(header):
    """Step 3: full scale at every trim code at the corner."""
    vdd = corner_vdd(header)
    lines = []
    for code in range(CODES):
        lines += [set_trim(code, vdd),
                  set_code(0, vdd), "op", "let r0 = v(ramp)", 'set start = "$&r0"',
                  set_code(255, vdd), "op", "let fs = 1e3*(v(ramp) - $start)",
                  f'echo "fs_{code} = $&fs"']
    values = run("sweep", deck(header, "trim sweep at the corner", "\n".join(lines)))
    full_scale = []
    for code in range(CODES):
        if f"fs_{code}" not in values:
            raise SystemExit(f"trim: no full scale for trim code {code}")
        full_scale.append(values[f"fs_{code}"])
    return full_scale


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"trim: ${name} is not set", file=sys.stderr)
            return 2
    header = header_text()

    code0, code255 = read_typical(header)
    try:
        code = choose_code(code0, code255)
    except TrimError as error:
        print(f"trim: refused, {error}", file=sys.stderr)
        return 1

    full_scale = sweep_corner(header)
    steps = [abs(b - a) for a, b in zip(full_scale, full_scale[1:])]
    print(f"ramp_code0_typ_v = {code0:.6f}")
    print(f"ramp_code255_typ_v = {code255:.6f}")
    print(f"fs_error_pre_mv = {full_scale[PRESENT] - TARGET_MV:.4f}")
    print(f"fs_error_mv = {full_scale[code] - TARGET_MV:.4f}")
    print(f"step_mv = {max(steps):.4f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
