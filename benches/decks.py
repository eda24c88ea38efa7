# ============================================================================
# decks.py  deck assembly and ngspice runs of the benches
# ============================================================================
import fcntl
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# VREFHI of the bench, moved off 0.65 V by a corner parameter vrefhi for
# the runs at the ends of the trim range
VREFHI = float(os.environ.get("SIGNOFF_VREFHI", "0.65"))

# logic edges of the pwl sources
EDGE = 1e-9

TRIM_LINE = re.compile(r"^\.param\s+trim_code\s*=\s*\S+\s*$", re.M | re.I)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
SUBCKT_START = re.compile(r"^\.subckt\s+(\S+)", re.I)
SUBCKT_END = re.compile(r"^\.ends\b", re.I)


# ----------------------------------------------------------------------------
# Environment and header
# ----------------------------------------------------------------------------
def environment_missing(bench):
    """True, with a message, when signoff has not set the bench's variables."""
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"{bench}: ${name} is not set", file=sys.stderr)
            return True
    return False


def header_text():
    return Path(os.environ["SIGNOFF_HEADER"]).read_text()


def typical_header(text):
    """The corner's process models at 27 C and 1.8 V."""
    text, temps = re.subn(r"^\.temp\s+\S+", ".temp 27", text, flags=re.M | re.I)
    text, vdds = re.subn(r"^(\.param\s+vdd\s*=\s*)\S+", r"\g<1>1.8", text, flags=re.M | re.I)
    if temps != 1 or vdds != 1:
        raise SystemExit(f"decks: header has {temps} .temp and {vdds} vdd lines, expected one each")
    return text


def corner_vdd(text):
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise SystemExit("decks: header sets no vdd")
    return float(match.group(1))


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
# CPU seconds of each ngspice run by deck name, for the bench's time figures
CPU_SECONDS = {}


def ngspice(name, text):
    """Run one deck in $SIGNOFF_DIR, keep its log and return its output."""
    work = Path(os.environ["SIGNOFF_DIR"])
    path = work / f"{name}.sp"
    path.write_text(text)
    log = work / f"{name}.log"

    # reaped here rather than by subprocess, so that this child's own CPU
    # time is known while another run goes on beside it; stderr is kept
    # apart because its notes would split the figure lines
    errors = work / f"{name}.err"
    with log.open("w") as output, errors.open("w") as error_output:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=work,
                                   stdout=output, stderr=error_output)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime

    stdout = log.read_text(errors="replace")
    stderr = errors.read_text(errors="replace")
    log.write_text(stdout + stderr)
    errors.unlink()
    if process.returncode != 0 or re.search(r"^\s*error", stdout + stderr, re.M | re.I):
        raise SystemExit(f"ngspice failed on {name}, see {name}.log")
    return stdout


def figures(output):
    """The 'name = number' lines of a run's output."""
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M):
        values[match.group(1)] = float(match.group(2))
    return values


def run(name, text):
    """Run one deck and return its 'name = number' lines."""
    return figures(ngspice(name, text))


# ----------------------------------------------------------------------------
# Runs shared within one sign-off run
# ----------------------------------------------------------------------------
# The production trim's reading at 27 C and 1.8 V depends only on the
# corner's process, resistor and capacitor models, so conv at ss_cold and
# ss_hot and powerup at ss_hot run the same deck. A deck given to
# shared_run() runs once in a sign-off run: the first bench to reach it
# runs it while any other waits,
# and the others take its output. The store is a folder beside the benches'
# own folders of the sign-off run, which signoff empties at every run. The
# key is the deck's text with comment lines left out and the netlist's text
# in place of its path, because each bench has a netlist file of its own.
def shared_store():
    return Path(os.environ["SIGNOFF_DIR"]).resolve().parents[1] / "shared_runs"


def deck_key(text):
    """A digest of what a deck simulates, whichever bench wrote it."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = []
    for line in text.splitlines():
        match = INCLUDE_LINE.match(line)
        if match and match.group(1) == netlist:
            lines += [part for part in Path(netlist).read_text().splitlines() if not part.startswith("*")]
        elif not line.startswith("*"):
            lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:20]


def shared_run(name, text):
    """run(), taking the output of an identical deck of this sign-off run."""
    store = shared_store()
    store.mkdir(exist_ok=True)
    key = deck_key(text)
    output, origin = store / f"{key}.out", store / f"{key}.from"
    work = Path(os.environ["SIGNOFF_DIR"])
    with (store / f"{key}.lock").open("w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if output.exists():
            stdout = output.read_text()
            source = origin.read_text().strip()
            (work / f"{name}.sp").write_text(text)
            (work / f"{name}.log").write_text(f"* the output of {source}, the same deck run before in this sign-off run\n"
                                               + stdout)
            CPU_SECONDS[name] = 0.0
            print(f"{name}: the output of {source}, the same deck")
        else:
            stdout = ngspice(name, text)
            origin.write_text(f"{work / name}.sp\n")
            partial = store / f"{key}.part"
            partial.write_text(stdout)
            partial.rename(output)
    return figures(stdout)


# ----------------------------------------------------------------------------
# Deck lines
# ----------------------------------------------------------------------------
def subckt(file, name):
    """One subcircuit of a spice/ file, without the file's .include lines."""
    text = (ROOT / "spice" / file).read_text()
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}", text, re.S | re.M | re.I)
    if not match:
        raise SystemExit(f"decks: no {name} subcircuit in spice/{file}")
    return match.group(0)


def static_sources(source, node, pin, bits):
    """Static logic bits, each a source behind 1 kohm."""
    lines = []
    for bit in bits:
        lines.append(f"V{source}{bit} {node}{bit} 0 0")
        lines.append(f"R{source}{bit} {node}{bit} {pin}{bit} 1k")
    return "\n".join(lines)


def set_code(code, vdd):
    """alter lines that set a DAC code."""
    gray = code ^ (code >> 1)
    return "\n".join(f"alter vb{bit} dc={vdd if gray >> bit & 1 else 0}" for bit in range(8))


def set_trim(code, vdd):
    return "\n".join(f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(6))


def nanoseconds(time):
    return f"{time * 1e9:.3f}n"


def edge_points(time, before, after):
    """pwl points of one logic edge."""
    return f"0 {before} {nanoseconds(time)} {before} {nanoseconds(time + EDGE)} {after}"


# ----------------------------------------------------------------------------
# Hold-mode ramp deck
# ----------------------------------------------------------------------------
# The static Gray code and trim bits reach the pins through 1 kohm, as in
# the sequencer's hold mode. The tester adds 30 pF beside the column load,
# which rests in its ramp state with the pixels at their reset level.
RAMP_BENCH = """
Vdd   vdda 0 {{vdd}}
Vss   vssa 0 0
Vhi   hi   0 {vrefhi}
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
Xload ramp rampc lclk lclkc azi pixl vcmi vdda vssa column_load
Ctest ramp vssa 30p
.option num_threads=1
"""


def ramp_deck(header, title, control):
    """The ramp generator held at static codes, with a .control block."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([
        title,
        header,
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'column_load.spice'}",
        subckt("ramp_gen.spice", "ramp_gen"),
        RAMP_BENCH.format(vrefhi=VREFHI, code_bits=static_sources("b", "b", "g", range(8)),
                          trim_bits=static_sources("t", "ts", "t", range(6))),
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Deck files under signoff
# ----------------------------------------------------------------------------
def expand(path, seen):
    """The text of a deck with its .include files inlined once each."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line.strip())
        if match:
            target = (path.parent / match.group(1).strip("'\"")).resolve()
            if not target.is_file():
                raise SystemExit(f"decks: {path} includes {target}, which does not exist")
            if target not in seen:
                seen.add(target)
                lines += expand(target, seen)
            continue
        lines.append(line)
    return lines


def drop_subckts(lines, names):
    """Remove the subcircuits that the signoff netlist defines."""
    kept = []
    skipping = False
    for line in lines:
        start = SUBCKT_START.match(line.strip())
        if start and start.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and SUBCKT_END.match(line.strip()):
            skipping = False
    if skipping:
        raise SystemExit("decks: a subcircuit of the deck has no .ends")
    return kept


def netlist_subckts(netlist):
    return {match.group(1).lower()
            for match in re.finditer(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}


def kit_cells(text):
    """The kit's standard cells that the text instantiates, as subcircuits."""
    names = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text))
    if not names:
        return ""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    blocks = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", library.read_text(), re.M | re.S | re.I):
        if match.group(1) in names:
            blocks[match.group(1)] = match.group(0)
    missing = names - set(blocks)
    if missing:
        raise SystemExit(f"decks: the kit has no standard cell {sorted(missing)}")
    return "\n".join(blocks[name] for name in sorted(blocks))


def inlined(path, netlist, root):
    """Title and body of a deck file, includes inlined, netlist cells dropped.

    $ROOT in the deck becomes root.
    """
    lines = expand(path.resolve(), {path.resolve()})
    title, body = lines[0], lines[1:]
    body = drop_subckts(body, netlist_subckts(netlist))
    return title, "\n".join(body).replace("$ROOT", str(root))


def set_trim_code(text, code, bench, path):
    """The text with its one trim_code line set to code."""
    text, count = TRIM_LINE.subn(f".param trim_code = {code}", text)
    if count != 1:
        raise SystemExit(f"{bench}: {path} must set trim_code once, found {count}")
    return text
