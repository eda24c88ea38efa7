#!/usr/bin/env python3
# ============================================================================
# powerup.py  frames after reset with the row's storage discharged
# ============================================================================
"""Whole-circuit frames from reset, every auto-zero storage node at 0 V.

The circuit is the conv bench's: nine real columns, the row's other 119
lumped with their auto-zero storage behind the clamps, the trim code that
the production trim chooses for the corner's process. The operating point
is taken under reset with every storage node of the row held at 0 V, and
reset is released 100 ns later, so the storage is still far from VCMI and
VCML when the first auto-zero starts. Frames then follow from the first
rising edge after reset, and the codes read from DOUT in each frame are
compared with the ideal codes of the eight inputs.

$SIGNOFF_FRAMES sets the number of frames (one unless given). The bench
prints the first frame whose eight codes are all right, the codes of the
first frame, and VCMI and VCML as each frame's gate and output clamps open.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import conv  # noqa: E402
import decks  # noqa: E402
import frame  # noqa: E402
import trim as trim_bench  # noqa: E402
from nyala_slope import linearity  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "conv.sp"

TCLK         = 50e-9
TFRAME       = 110e-9
FRAME_CLOCKS = 307

# ----------------------------------------------------------------------------
# Storage nodes of the row
# ----------------------------------------------------------------------------
IP_COLUMNS    = [f"xadc.xcol{number}" for number in range(4)]
BENCH_COLUMNS = [f"xcol{number}" for number in range(4, 9)]
COLUMN_NODES  = ["xpre.gsum", "xpre.gref", "xpre.g2s", "xpre.g2r", "decp", "decn"]
LUMPED_NODES  = ([f"xload.g{section}" for section in range(1, 5)]
                 + [f"xbload.{kind}{section}" for kind in ("sr", "sf", "so") for section in range(1, 5)])


def storage_nodes():
    columns = IP_COLUMNS + BENCH_COLUMNS
    return [f"{column}.{node}" for column in columns for node in COLUMN_NODES] + LUMPED_NODES


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
PIXEL_LINE = re.compile(r"^(V\w+\s+\w+\s+0\s+)pwl\(0 \{preset\} \{tstep\} \{preset\} "
                        r"\{tstep\+1n\} \{([^}]+)\}\)\s*$", re.M | re.I)
CONTROL = re.compile(r"^\.control\b.*?^\.endc\b", re.M | re.S | re.I)


def frame_count(environment):
    text = environment.get("SIGNOFF_FRAMES", "1")
    if not text.isdigit() or int(text) < 1:
        raise SystemExit(f"powerup: SIGNOFF_FRAMES must be a whole number of frames, got {text!r}")
    return int(text)


def repeated_pixels(text, frames):
    """Pixel sources that return to the reset level at each frame's start."""
    period = FRAME_CLOCKS * TCLK

    def repeat(match):
        signal = match.group(2)
        points = "0 {preset} {tstep} {preset} {tstep+1n} {" + signal + "}"
        for number in range(1, frames):
            shift = f"{number * period:.6g}"
            points += (f" {{tframe+{shift}}} {{{signal}}} {{tframe+{shift}+1n}} {{preset}}"
                       f" {{tstep+{shift}}} {{preset}} {{tstep+{shift}+1n}} {{{signal}}}")
        return f"{match.group(1)}pwl({points})"

    text, count = PIXEL_LINE.subn(repeat, text)
    # nine columns and the lumped row
    if count != 10:
        raise SystemExit(f"powerup: found {count} pixel sources in conv.sp, expected 10")
    return text


def control(frames):
    stop = TFRAME + frames * FRAME_CLOCKS * TCLK
    saves = " ".join(f"v(w{column})" for column in range(conv.COLUMNS))
    lines = [".control",
             f"save {saves} v(sr_rst) v(vdda) v(vcmi) v(vcml)",
             "set xtrtol=7",
             "option klu",
             f"tran 2n {stop:.6g}",
             f"meas tran supply avg v(vdda) from={TFRAME:.6g} to={stop:.6g}"]
    names = ["supply"]
    for number in range(1, frames + 1):
        start = TFRAME + (number - 1) * FRAME_CLOCKS * TCLK

        # DOUT in the middle of done clock 1; VCMI just before AZI falls
        # (clock 30) and VCML just before AZO falls (clock 32)
        read = start + 306.5 * TCLK
        lines.append(f"meas tran f{number}_done find v(sr_rst) at={read:.6g}")
        lines.append(f"meas tran f{number}_vcmi find v(vcmi) at={start + 29.9 * TCLK:.6g}")
        lines.append(f"meas tran f{number}_vcml find v(vcml) at={start + 31.9 * TCLK:.6g}")
        names += [f"f{number}_done", f"f{number}_vcmi", f"f{number}_vcml"]
        for column in range(conv.COLUMNS):
            lines.append(f"meas tran f{number}_w{column} find v(w{column}) at={read:.6g}")
            names.append(f"f{number}_w{column}")
    lines += [f"print {name}" for name in names]
    lines += [".endc"]
    return "\n".join(lines)


def powerup_deck(header, netlist, code, frames):
    _, body = frame.frame_deck(DECK, header, netlist, code).split("\n", 1)
    text = "powerup: frames from reset, the row's auto-zero storage at 0 V\n" + body
    text = repeated_pixels(text, frames)
    initial = "\n".join(f".ic v({node}) = 0" for node in storage_nodes())
    text, count = CONTROL.subn(lambda _: initial + "\n" + control(frames), text)
    if count != 1:
        raise SystemExit(f"powerup: conv.sp must hold one .control block, found {count}")
    return text


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def frame_codes(values, number):
    """The eight codes of one frame, or None with the reason."""
    done = values.get(f"f{number}_done")
    if done is None or done < values["supply"] / 2:
        return None, f"DOUT of frame {number} was not read in the done phase"
    words = [values.get(f"f{number}_w{column}") for column in range(conv.COLUMNS)]
    if None in words:
        return None, f"frame {number} gave no DOUT words"
    if any(abs(word - round(word)) > 0.01 for word in words):
        return None, f"DOUT words {words} of frame {number} are not whole numbers"
    return [round(word) for word in words], None


def figures(values, steps, frames):
    """Lines to print, and whether every frame was read."""
    ideal = [linearity.ideal_code(step) for step in steps]
    lines = []
    first_good = None
    complete = True
    for number in range(1, frames + 1):
        codes, reason = frame_codes(values, number)
        for name in ("vcmi", "vcml"):
            if f"f{number}_{name}" in values:
                lines.append(f"{name}_frame{number} = {values[f'f{number}_{name}']:.4f}")
        if codes is None:
            lines.append(f"powerup: {reason}")
            complete = False
            continue
        error = max(abs(read - expected) for read, expected in zip(codes, ideal))
        lines.append(f"frame{number}: " + " ".join(str(code) for code in codes))
        lines.append(f"error_frame{number} = {error}")
        if number == 1:
            lines += [f"first_code{column} = {code}" for column, code in enumerate(codes)]
        if first_good is None and codes == ideal:
            first_good = number
    lines.append("ideal: " + " ".join(str(code) for code in ideal))
    if first_good is None:
        lines.append(f"powerup: no frame of {frames} read every code right")
    else:
        lines.append(f"first_good_frame = {first_good}")
    return lines, complete


def main():
    if decks.environment_missing("powerup"):
        return 2
    frames = frame_count(os.environ)
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = decks.header_text()

    _, code = trim_bench.production_code("powerup", header)
    if code is None:
        return 1
    print(f"trim_code = {code}")

    text = powerup_deck(header, netlist, code, frames)
    steps = conv.conv_steps(text)
    print("steps_lsb: " + " ".join(f"{step:g}" for step in steps))
    values = decks.run("powerup", text)
    if "supply" not in values:
        print("powerup: the run gave no supply level", file=sys.stderr)
        return 1

    lines, complete = figures(values, steps, frames)
    for line in lines:
        print(line)
    print(f"frames_cpu_min = {decks.CPU_SECONDS.get('powerup', 0) / 60:.2f}")
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
