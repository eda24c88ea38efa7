# ============================================================================
# frame.py  deck assembly for the whole-circuit benches
# ============================================================================
"""A bench deck made ready for ngspice under signoff.

The deck's .include files are inlined, the subcircuits that signoff's
netlist supplies for the leaf cells are dropped, the kit's standard cells
that the deck instantiates are added, and the trim code and VREFHI are set.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim as trim_bench  # noqa: E402

ROOT = Path.cwd()
TRIM_LINE = re.compile(r"^\.param\s+trim_code\s*=\s*\S+\s*$", re.M | re.I)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
SUBCKT_START = re.compile(r"^\.subckt\s+(\S+)", re.I)
SUBCKT_END = re.compile(r"^\.ends\b", re.I)


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------
def expand(path, seen):
    """The text of a deck with its .include files inlined once each."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE_LINE.match(line.strip())
        if match:
            target = (path.parent / match.group(1).strip("'\"")).resolve()
            if not target.is_file():
                raise SystemExit(f"frame: {path} includes {target}, which does not exist")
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
        raise SystemExit("frame: a subcircuit of the deck has no .ends")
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
        raise SystemExit(f"frame: the kit has no standard cell {sorted(missing)}")
    return "\n".join(blocks[name] for name in sorted(blocks))


def frame_deck(deck_path, header, netlist, code):
    lines = expand(deck_path.resolve(), {deck_path.resolve()})
    title, body = lines[0], lines[1:]
    body = drop_subckts(body, netlist_subckts(netlist))
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    text, count = TRIM_LINE.subn(f".param trim_code = {code}", text)
    if count != 1:
        raise SystemExit(f"frame: {deck_path} must set trim_code once, found {count}")
    references = f".param vrefhi = {trim_bench.VREFHI}"
    return "\n".join([title, header, references, f".include {netlist}", kit_cells(text), text, ""])
