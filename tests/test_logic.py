# ============================================================================
# test_logic.py  Icarus testbench of the sequencer and counters
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("ramp_sequencer.sv", "column_counter.sv", "slope_adc_logic.sv")]
BENCH = ROOT / "tests" / "cases" / "tb_slope_adc_logic.sv"

# The bench runs about 0.5 s, so 60 s only catches a hang.
TIMEOUT_S = 60

# TRIP after the falling edge in ns: the latch budget, and 0.5 ns before the
# rising edge that samples it
TRIP_DELAYS = ("15.0", "24.5")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic bench cannot run")
    return path


def compile_bench(sources, work, trip_delay=TRIP_DELAYS[0]):
    image = work / "tb.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "tb_slope_adc_logic",
         f"-Ptb_slope_adc_logic.TRIP_DELAY={trip_delay}", "-o", str(image),
         *map(str, sources), str(BENCH)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"warning|sorry", result.stderr, re.IGNORECASE), result.stderr
    return image


def run_bench(image):
    result = subprocess.run([tool("vvp"), "-n", str(image)],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figures(log):
    """Figures printed as 'name = integer'; the bench must print all three and its verdict."""
    values = {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)\s*$", log, re.MULTILINE)}
    for name in ("frames", "failures", "unknown_outputs"):
        if name not in values:
            raise ValueError(f"the bench did not print {name}")
    verdicts = re.findall(r"^(PASS|FAIL)\s*$", log, re.MULTILINE)
    if len(verdicts) != 1:
        raise ValueError("the bench printed no single verdict")
    values["passed"] = verdicts[0] == "PASS"
    return values


# ----------------------------------------------------------------------------
# Bench on the RTL
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("trip_delay", TRIP_DELAYS)
def test_logic_bench_passes(tmp_path, trip_delay):
    log = run_bench(compile_bench(RTL, tmp_path, trip_delay))
    result = figures(log)
    assert "FAIL" not in log, log
    assert result["failures"] == 0, log
    assert result["unknown_outputs"] == 0, log
    assert result["frames"] == 7, log
    assert result["passed"], log


# ----------------------------------------------------------------------------
# Bench against deliberate faults in a copy of the RTL
# ----------------------------------------------------------------------------
def faulty_copy(tmp_path, file_name, original, replacement):
    copies = []
    for source in RTL:
        text = source.read_text()
        if source.name == file_name:
            assert original in text, f"{original!r} is no longer in {file_name}"
            text = "// deliberate test bug, never to be used as design\n" + text.replace(original, replacement, 1)
        copy = tmp_path / source.name
        copy.write_text(text)
        copies.append(copy)
    return copies


# (case, file, original text, deliberate slip)
SLIPS = [
    ("counting_code_zero", "ramp_sequencer.sv", "COUNT_FIRST     = RAMP_FIRST + 1 + SAMPLE_CLOCKS;",
     "COUNT_FIRST     = RAMP_FIRST + SAMPLE_CLOCKS;"),
    ("window_left_with_the_ramp", "ramp_sequencer.sv", "SAMPLE_CLOCKS   = 1;", "SAMPLE_CLOCKS   = 0;"),
    ("load_left_at_the_ramp_end", "ramp_sequencer.sv", "load         <= next_clock == 9'(LOAD_CLOCK);",
     "load         <= next_clock == 9'(RAMP_LAST);"),
    ("azm_released_with_azi", "ramp_sequencer.sv", "azm          <= next_clock < 9'(AUTOZERO_CLOCKS - 1);",
     "azm          <= next_clock < 9'(AUTOZERO_CLOCKS - 2);"),
    ("binary_hold_code", "ramp_sequencer.sv", "8'b1000_0000", "8'hff"),
    ("output_clamp_open_in_reset", "ramp_sequencer.sv", "azo          <= 1'b1;", "azo          <= 1'b0;"),
    ("sr_rst_held_in_hold", "ramp_sequencer.sv", "sr_rst       <= clear_start || clear_count != 5'd0;",
     "sr_rst       <= 1'b1;"),
    ("one_clock_clear", "ramp_sequencer.sv", "localparam int CLEAR_CLOCKS    = 16;",
     "localparam int CLEAR_CLOCKS    = 1;"),
]


@pytest.mark.parametrize("file_name, original, replacement",
                         [slip[1:] for slip in SLIPS], ids=[slip[0] for slip in SLIPS])
def test_bench_catches_a_slip(tmp_path, file_name, original, replacement):
    sources = faulty_copy(tmp_path, file_name, original, replacement)
    result = figures(run_bench(compile_bench(sources, tmp_path)))
    assert result["failures"] > 0
    assert not result["passed"]


@pytest.mark.parametrize("trip_delay", TRIP_DELAYS)
def test_bench_catches_an_unsampled_trip(tmp_path, trip_delay):
    sources = faulty_copy(tmp_path, "column_counter.sv", "(count_enable && !decision &&",
                          "(count_enable && !trip &&")
    result = figures(run_bench(compile_bench(sources, tmp_path, trip_delay)))
    assert result["failures"] > 0
    assert not result["passed"]


def test_bench_catches_an_unreset_output(tmp_path):
    sources = faulty_copy(tmp_path, "slope_adc_logic.sv", "valid <= 1'b0;", "valid <= valid;")
    result = figures(run_bench(compile_bench(sources, tmp_path)))
    assert result["unknown_outputs"] > 0
    assert not result["passed"]


def test_bench_catches_hold_taken_in_autozero(tmp_path):
    sources = faulty_copy(tmp_path, "ramp_sequencer.sv", "assign hold_taken  = hold && zeroed;",
                          "assign hold_taken  = hold && 1'b1;")
    result = figures(run_bench(compile_bench(sources, tmp_path)))
    assert result["failures"] > 0
    assert not result["passed"]


# ----------------------------------------------------------------------------
# Reading the bench log
# ----------------------------------------------------------------------------
def test_log_figures_are_read():
    log = "frames = 3\nfailures = 2\nunknown_outputs = 0\nFAIL\n"
    assert figures(log) == {"frames": 3, "failures": 2, "unknown_outputs": 0, "passed": False}


@pytest.mark.parametrize("log", [
    "",
    "frames = 3\nfailures = 0\nPASS\n",
    "frames = 3\nfailures = zero\nunknown_outputs = 0\nPASS\n",
    "frames = 3\nfailures = 0\nunknown_outputs = 0\n",
    "FAIL: bench did not finish\n",
])
def test_incomplete_log_is_refused(log):
    with pytest.raises(ValueError):
        figures(log)
