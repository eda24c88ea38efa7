# ============================================================================
# model.py  real-number model set from block runs
# ============================================================================
"""Set the real-number model from block simulations at the corner.

The ramp generator with its lumped column load steps through every code at
the trim code that production chooses and the corner's VREFHI, and RAMP is
read at each falling edge. One column with its bias is swept near dV = 0 and
near dV = 1.0 V for its offset, gain and trip delay, and an AC run at the
decision state gives its output time constant. The model then converts a
sweep of pixel steps in Icarus, and the decision levels give INL and DNL.
The conv bench runs these beside its frame.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import decks  # noqa: E402
from nyala_slope import linearity  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = sorted((ROOT / "model").glob("*.sv"))
SWEEP = ROOT / "benches" / "model_sweep.sv"
COLUMNS = 128
VREFHI_LINE = re.compile(r"^\.param\s+vrefhi\s*=\s*\S+\s*$", re.M | re.I)

# ----------------------------------------------------------------------------
# Ramp, read at every falling edge
# ----------------------------------------------------------------------------
# Code c is set at 300 ns + c 50 ns and read 25 ns later at the far end of
# the line (RAMPC), where the columns sit.
RAMP_CONTROL = """
.control
set num_threads=1
save v(rampc)
tran 2n 13.08u
let code = 0
while code < 256
  let at_edge = 300n + code*50n + 25n
  let sample = -1000
  meas tran sample find v(rampc) at=$&at_edge
  if sample > -100
    echo "level_$&code = $&sample"
  end
  let code = code + 1
end
.endc
.end
"""

# ----------------------------------------------------------------------------
# Column, near dV = 0 and near dV = 1.0 V
# ----------------------------------------------------------------------------
# The circuit and its staircases are those of the offset bench. The decision
# level lies midway between the last step kept and the one that tripped.
COLUMN_CONTROL = """
.control
set num_threads=1
save v(trip) v(pix) v(ramp)
tran 0.2n 6.45u 0 0.5n

let tclk    = 50n
let tsweep1 = 500n
let nsteps  = 57
let tend1   = tsweep1 + nsteps*tclk
let tsweep2 = tend1 + 4*tclk

meas tran pix0  find v(pix)  at=290n
meas tran ramp0 find v(ramp) at=290n
let rise = v(ramp) - ramp0
let fall = pix0 - v(pix)

let sweep = 1
while sweep <= 2
  if sweep = 1
    let tstart = tsweep1
  else
    let tstart = tsweep2
  end
  let tstop = tstart + nsteps*tclk
  let ttrip = -1
  meas tran ttrip when v(trip)=0.9 rise=1 td=$&tstart
  if (ttrip > tstart) & (ttrip < tstop)
    let step = floor((ttrip - tstart - tclk/2)/tclk)
    if step >= 4
      let tdec  = tstart + step*tclk + tclk/2 - 1n
      let tprev = tdec - tclk
      meas tran rise_dec  find rise at=$&tdec
      meas tran rise_prev find rise at=$&tprev
      meas tran fall_dec  find fall at=$&tdec
      meas tran fall_prev find fall at=$&tprev
      let level_rise = (rise_dec + rise_prev)/2
      let level_fall = (fall_dec + fall_prev)/2
      let delay = ttrip - (tdec + 1n)
      echo "rise_$&sweep = $&level_rise"
      echo "fall_$&sweep = $&level_fall"
      echo "delay_$&sweep = $&delay"
    else
      echo "model: sweep $&sweep tripped on its first steps"
    end
  else
    echo "model: sweep $&sweep never tripped"
  end
  let sweep = sweep + 1
end
.endc
.end
"""

# Output time constant from the summing gate, as the noise bench takes it
TAU_CONTROL = """
.control
set num_threads=1
op
ac dec 20 10k 1g
let preamp = vm(xcol.decp, xcol.decn)/vm(xcol.xpre.gsum)
meas ac preamp_dc find preamp at=100k
let corner = preamp_dc/sqrt(2)
let fcorner = -1
meas ac fcorner when preamp=corner fall=1
if fcorner > 0
  let tau = 1/(2*pi*fcorner)
  echo "tau = $&tau"
end
.endc
.end
"""


def circuit(path, header, netlist, code=None, vrefhi=None):
    """A deck's circuit, everything ahead of its .control block, with the header."""
    title, text = decks.inlined(path, netlist, ROOT)
    text = re.split(r"^\.control\b", text, maxsplit=1, flags=re.M | re.I)[0]
    if code is not None:
        text = decks.set_trim_code(text, code, "model", path)
    if vrefhi is not None:
        text, count = VREFHI_LINE.subn(f".param vrefhi = {vrefhi}", text)
        if count != 1:
            raise SystemExit(f"model: {path} must set vrefhi once, found {count}")
    return "\n".join([title, header, f".include {netlist}", decks.kit_cells(text), text])


def ramp_levels(header, netlist, code):
    """RAMP at the falling edge of each code, in volts."""
    deck = circuit(ROOT / "benches" / "ramp_settle.sp", header, netlist, code,
                   decks.VREFHI) + RAMP_CONTROL
    values = decks.run("model_ramp", deck)
    missing = [c for c in range(256) if f"level_{c}" not in values]
    if missing:
        raise SystemExit(f"model: RAMP was not read at codes {missing[:8]}")
    return [values[f"level_{c}"] for c in range(256)]


def column_parameters(header, netlist):
    """Gain, offset, time constant and trip delay of one column."""
    deck = circuit(ROOT / "benches" / "offset.sp", header, netlist) + COLUMN_CONTROL
    values = decks.run("model_column", deck)
    deck = circuit(ROOT / "benches" / "noise.sp", header, netlist) + TAU_CONTROL
    values.update(decks.run("model_tau", deck))
    needed = [f"{name}_{sweep}" for name in ("rise", "fall", "delay") for sweep in (1, 2)] + ["tau"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise SystemExit(f"model: the column run gave no {', '.join(missing)}")

    # trip when gain * rise - fall >= offset, at both ends
    rise_dark, fall_dark = values["rise_1"], values["fall_1"]
    rise_bright, fall_bright = values["rise_2"], values["fall_2"]
    gain = (fall_bright - fall_dark) / (rise_bright - rise_dark)
    return {
        "column_gain": gain,
        "column_offset_mv": 1e3 * (gain * rise_dark - fall_dark),
        "preamp_tau_ns": 1e9 * values["tau"],
        "trip_delay_ns": 1e9 * max(values["delay_1"], values["delay_2"]),
    }


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def convert(work, levels, column, steps, columns=COLUMNS, name="sweep"):
    """Codes that the model gives for pixel steps in LSB."""
    (work / f"{name}_ramp.txt").write_text("".join(f"{c} {v:.9f}\n" for c, v in enumerate(levels)))
    (work / f"{name}_steps.txt").write_text("".join(f"{step:.6f}\n" for step in steps))
    binary = work / f"{name}.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", "model_sweep", f"-Pmodel_sweep.COLUMNS={columns}",
         "-o", str(binary)] + [str(path) for path in RTL + MODEL + [SWEEP]],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise SystemExit(f"model: iverilog failed\n{compile_run.stderr}")
    arguments = [f"+ramp_levels={name}_ramp.txt", f"+steps={name}_steps.txt"]
    arguments += [f"+{key}={value:.6f}" for key, value in column.items()]
    sim = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or "sweep done" not in sim.stdout:
        raise SystemExit(f"model: vvp failed, see {name}.log")
    conversions = linearity.parse(sim.stdout.splitlines())
    if len(conversions) != len(steps):
        raise SystemExit(f"model: {len(conversions)} conversions for {len(steps)} steps")
    return conversions


def sweep_figures(work, levels, column):
    """INL, DNL and the missing and out-of-order codes of the model's sweep."""
    conversions = convert(work, levels, column, linearity.sweep_steps())
    missing, out_of_order = linearity.faults(conversions)
    if missing or out_of_order:
        print(f"model: codes missing {missing[:16]}, out of order {out_of_order[:8]}")
    result = linearity.linearity(conversions)
    return {
        "missing_codes": len(missing),
        "out_of_order": len(out_of_order),
        "offset_lsb": f"{result['offset_lsb']:.4f}",
        "inl_code": result["inl_code"],
        "inl_signed_steps": f"{result['inl_signed_steps']:.4f}",
        "dnl_steps": f"{result['dnl_steps']:.4f}",
        "dnl_code": result["dnl_code"],
        "inl_steps": f"{result['inl_steps']:.4f}",
    }
