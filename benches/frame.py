# ============================================================================
# frame.py  deck assembly for the whole-circuit benches
# ============================================================================
"""A bench deck made ready for ngspice under signoff.

The deck's .include files are inlined, the subcircuits that signoff's
netlist supplies for the leaf cells are dropped, the kit's standard cells
that the deck instantiates are added, and the trim code and VREFHI are set.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402

ROOT = Path.cwd()


def frame_deck(deck_path, header, netlist, code):
    title, text = decks.inlined(deck_path, netlist, ROOT)
    text = decks.set_trim_code(text, code, "frame", deck_path)
    references = f".param vrefhi = {decks.VREFHI}"
    return "\n".join([title, header, references, f".include {netlist}", decks.kit_cells(text), text, ""])
