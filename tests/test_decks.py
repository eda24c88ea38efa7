# ============================================================================
# test_decks.py  runs shared within one sign-off run
# ============================================================================
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def load_decks():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("decks_under_test", ROOT / "benches" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


decks = load_decks()

DECK = """divider of the test
* {corner}
.include {netlist}
V1 top 0 1.8
X1 top mid half
.control
op
let out = v(mid)
echo "out = $&out"
.endc
.end
"""

NETLIST = """* The cells of bench {bench}
.subckt half A B
R1 A B {value}
R2 B 0 1k
.ends half
"""


def bench_folder(run_root, bench, corner, value="1k"):
    """One bench's run folder and netlist, as signoff lays them out."""
    work = run_root / "spec" / bench / corner
    work.mkdir(parents=True)
    netlist = work / "cells.spice"
    netlist.write_text(NETLIST.format(bench=bench, value=value))
    return work, netlist


def bench_run(monkeypatch, run_root, bench, corner, value="1k"):
    work, netlist = bench_folder(run_root, bench, corner, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return DECK.format(corner=corner, netlist=netlist), work


def test_the_same_deck_of_another_bench_is_run_once(monkeypatch, tmp_path):
    text, first = bench_run(monkeypatch, tmp_path, "conv", "ss_cold")
    assert decks.shared_run("read", text) == {"out": pytest.approx(0.9)}
    assert decks.CPU_SECONDS["read"] >= 0

    text, second = bench_run(monkeypatch, tmp_path, "powerup", "ss_hot")
    assert decks.shared_run("read", text) == {"out": pytest.approx(0.9)}
    assert decks.CPU_SECONDS["read"] == 0.0
    log = (second / "read.log").read_text()
    assert log.startswith(f"* the output of {first / 'read.sp'}")
    assert (second / "read.sp").read_text() == text
    assert len(list((tmp_path / "spec" / "shared_runs").glob("*.out"))) == 1


def test_another_netlist_is_run_again(monkeypatch, tmp_path):
    text, _ = bench_run(monkeypatch, tmp_path, "conv", "ss_cold")
    decks.shared_run("read", text)
    text, second = bench_run(monkeypatch, tmp_path, "conv", "ss_hot", value="3k")
    assert decks.shared_run("read", text) == {"out": pytest.approx(0.45)}
    assert not (second / "read.log").read_text().startswith("* the output of")
    assert len(list((tmp_path / "spec" / "shared_runs").glob("*.out"))) == 2


def test_separate_sign_off_runs_share_nothing(monkeypatch, tmp_path):
    text, _ = bench_run(monkeypatch, tmp_path / "first", "conv", "tt")
    decks.shared_run("read", text)
    text, second = bench_run(monkeypatch, tmp_path / "second", "conv", "tt")
    decks.shared_run("read", text)
    assert not (second / "read.log").read_text().startswith("* the output of")


def test_a_deck_that_fails_leaves_nothing_to_take(monkeypatch, tmp_path):
    text, _ = bench_run(monkeypatch, tmp_path, "conv", "tt")
    broken = text.replace("X1 top mid half", "X1 top mid nosuchcell")
    with pytest.raises(SystemExit):
        decks.shared_run("read", broken)
    assert not list((tmp_path / "spec" / "shared_runs").glob("*.out"))


SLOW_DECK = """slow divider of the test
.include {netlist}
V1 top 0 pulse(0 1.8 0 1n 1n 5n 10n)
X1 top mid half
.control
tran 0.1n 4u 0 0.1n
let out = v(mid)[0]
echo "out = $&out"
.endc
.end
"""

CALLER = """
import sys
sys.path.insert(0, {benches!r})
import decks
decks.shared_run("read", open({deck!r}).read())
"""


def test_two_benches_that_arrive_together_run_the_deck_once(tmp_path):
    processes = []
    folders = []
    for bench in ("conv", "powerup"):
        work, netlist = bench_folder(tmp_path, bench, "ss_hot")
        deck = work / "deck.txt"
        deck.write_text(SLOW_DECK.format(netlist=netlist))
        environment = dict(os.environ, SIGNOFF_DIR=str(work), SIGNOFF_NETLIST=str(netlist))
        code = CALLER.format(benches=str(ROOT / "benches"), deck=str(deck))
        processes.append(subprocess.Popen([sys.executable, "-c", code], env=environment))
        folders.append(work)
    assert [process.wait(timeout=600) for process in processes] == [0, 0]
    taken = [(work / "read.log").read_text().startswith("* the output of") for work in folders]
    assert sorted(taken) == [False, True]
    assert len(list((tmp_path / "spec" / "shared_runs").glob("*.out"))) == 1
