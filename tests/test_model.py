# ============================================================================
# test_model.py  ramp deck of the model bench, corner's VREFHI
# ============================================================================
import importlib
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

HEADER = """\
.option seed=1
.temp 27
.param vdd=1.8
"""

NETLIST = """\
.subckt ramp_dac VDDA VSSA VREFHI VREFLO G7 G6 G5 G4 G3 G2 G1 G0 VDAC
R0 VREFHI VDAC 1k
.ends ramp_dac
"""

INVERTER = """\
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
R0 A Y 1k
.ends
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# ----------------------------------------------------------------------------
# Stand-ins for the kit and the sign-off netlist
# ----------------------------------------------------------------------------
@pytest.fixture
def netlist(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / LIBRARY
    library.parent.mkdir(parents=True)
    library.write_text(INVERTER)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST)
    return path


def ramp_deck(monkeypatch, netlist, code=32):
    """The deck that ramp_levels hands to ngspice, answered with flat levels."""
    seen = []

    def run(name, text):
        seen.append(text)
        return {f"level_{level}": 0.15 for level in range(256)}

    monkeypatch.setattr(bench.decks, "run", run)
    bench.ramp_levels(HEADER, netlist, code)
    assert len(seen) == 1
    return seen[0]


def vrefhi_lines(text):
    return bench.VREFHI_LINE.findall(text)


def reload_decks(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VREFHI", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VREFHI", value)
    importlib.reload(bench.decks)


# VREFHI is read once, on import, so the module is loaded again after a
# test that moves it.
@pytest.fixture
def restore_decks(monkeypatch):
    yield
    reload_decks(monkeypatch, None)


# ----------------------------------------------------------------------------
# VREFHI in the ramp deck
# ----------------------------------------------------------------------------
def test_default_vrefhi_stays_0_65(netlist, monkeypatch, restore_decks):
    reload_decks(monkeypatch, None)
    assert vrefhi_lines(ramp_deck(monkeypatch, netlist)) == [".param vrefhi = 0.65"]


def test_signoff_vrefhi_reaches_the_ramp_deck(netlist, monkeypatch, restore_decks):
    reload_decks(monkeypatch, "0.6625")
    assert vrefhi_lines(ramp_deck(monkeypatch, netlist)) == [".param vrefhi = 0.6625"]


def test_module_constant_reaches_the_ramp_deck(netlist, monkeypatch):
    monkeypatch.setattr(bench.decks, "VREFHI", 0.638)
    assert vrefhi_lines(ramp_deck(monkeypatch, netlist)) == [".param vrefhi = 0.638"]


def test_ramp_deck_keeps_its_trim_code_and_drops_the_netlist_cells(netlist, monkeypatch):
    deck = ramp_deck(monkeypatch, netlist, 41)
    assert bench.decks.TRIM_LINE.findall(deck) == [".param trim_code = 41"]
    assert "Vhi   hi   0 {vrefhi}" in deck
    assert ".subckt ramp_dac" not in deck.lower()


def test_decks_without_vrefhi_are_left_alone(netlist):
    text = bench.circuit(ROOT / "benches" / "offset.sp", HEADER, netlist)
    assert vrefhi_lines(text) == []


# ----------------------------------------------------------------------------
# Refused decks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("lines", [[], [".param vrefhi = 0.65", ".param vrefhi = 0.66"]])
def test_deck_must_set_vrefhi_once(tmp_path, netlist, lines):
    deck = tmp_path / "ramp.sp"
    deck.write_text("\n".join(["ramp stand-in", ".param trim_code = 32", *lines,
                               "Vhi hi 0 0.65", ".end", ""]))
    with pytest.raises(SystemExit, match=f"vrefhi once, found {len(lines)}"):
        bench.circuit(deck, HEADER, netlist, 32, 0.6625)
