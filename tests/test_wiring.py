# ============================================================================
# test_wiring.py  row line and top-level ports in every bench
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches").glob("*.py"))
PITCH = 20


def subckt(path, name):
    text = path.read_text()
    match = re.search(rf"^\.subckt {name}\b(.*?)^\.ends {name}", text, re.S | re.M | re.I)
    assert match, f"no {name} in {path.name}"
    return match.group(1)


def joined(text):
    """SPICE lines with their + continuations joined."""
    return re.sub(r"\n\+", " ", text).splitlines()


def ports(path, name):
    header = joined(".subckt " + name + subckt(path, name))[0].split()[2:]
    return [word for word in header if "=" not in word]


def instances(name):
    found = []
    for path in BENCHES:
        for line in joined(path.read_text()):
            words = line.split()
            if words and words[0][0] in "Xx" and name in words:
                found.append((path.name, words[1:words.index(name)]))
    return found


# ----------------------------------------------------------------------------
# Ports of every instance
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("path, name", [
    (ROOT / "benches" / "column_load.spice", "column_load"),
    (ROOT / "benches" / "column_load.spice", "column_bias_load"),
    (ROOT / "spice" / "slope_adc.spice", "slope_adc"),
])
def test_every_instance_gives_every_port(path, name):
    expected = len(ports(path, name))
    found = instances(name)
    assert found
    for bench, nodes in found:
        assert len(nodes) == expected, f"{bench}: {name} with {len(nodes)} nodes, expected {expected}"


def test_slope_adc_keeps_the_generator_and_column_ends_apart():
    names = ports(ROOT / "spice" / "slope_adc.spice", "slope_adc")
    assert {"RAMP", "LCLK", "RAMPC", "LCLKC"} <= set(names)
    for bench, nodes in instances("slope_adc"):
        by_port = dict(zip(names, nodes))
        assert by_port["RAMP"] != by_port["RAMPC"], bench
        assert by_port["LCLK"] != by_port["LCLKC"], bench


# ----------------------------------------------------------------------------
# Length of the row's line
# ----------------------------------------------------------------------------
def track_length(body, first, last, columns):
    """Length in um of the kit resistors from node first to node last."""
    share = columns / 4
    links = {}
    for line in joined(body):
        words = line.split()
        if len(words) > 3 and words[0][0] in "Rr" and words[3] == "sky130_fd_pr__res_generic_m3":
            length = re.search(r"\bl=\{?([^}\s]+)\}?", line).group(1)
            links[words[1]] = (words[2], eval(length, {}, {"share": share, "pitch": PITCH}))
    total, node = 0.0, first
    while node != last:
        node, length = links[node]
        total += length
    return total


@pytest.mark.parametrize("columns", [124, 119, 128])
@pytest.mark.parametrize("first, last", [("RAMP", "RAMPC"), ("LCLK", "LCLKC")])
def test_row_line_is_twenty_um_a_lumped_column(columns, first, last):
    body = subckt(ROOT / "benches" / "column_load.spice", "column_load")
    assert track_length(body, first, last, columns) == pytest.approx(columns * PITCH)


def test_bias_line_is_twenty_um_a_lumped_column():
    body = subckt(ROOT / "benches" / "column_load.spice", "column_bias_load")
    assert track_length(body, "VBP", "VBPFAR", 124) == pytest.approx(124 * PITCH)
