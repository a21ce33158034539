"""Two-tone transient decks around the signoff header and netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GUESS = ROOT / "bench" / "nodeset_top.inc"  # full operating-point guess (make nodeset)
sys.path.insert(0, str(ROOT / "python"))
from oro_tia import im2  # noqa: E402

TONES = (400e6, 401e6)
TONE_AMPLITUDE = 5e-6
STOP = 3e-6
MAX_OFFSET = 0.05  # V of out - in at the operating point; the right solution holds a few mV

# Gear order 2 at a fixed 12.5 ps step. trtol keeps the step from ever changing, since
# a step that varies with the envelope lands its error on the beat. reltol 1e-8 and
# vntol 1e-9 resolve the beat without cutting steps (vntol 1e-10 made Newton cut
# thousands). doc/notes/two-tone-accuracy.md has the runs behind each value.
STEP = 12.5e-12
OPTIONS = "method=gear maxord=2 reltol=1e-8 vntol=1e-9 trtol=1e4 itl4=50"
# A singular matrix at the first op attempt is only a warning once gmin stepping has converged;
# a failed op, a cut run or a short waveform are caught by the patterns and the step check.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|could not be simulated", re.I)


class SimulationFailed(RuntimeError):
    pass


def deck_text(top, code, dc_nodes=(), saves=("out",), amplitudes=(TONE_AMPLITUDE, TONE_AMPLITUDE),
              tones=TONES, draws=(), guess=True, op_only=False, step=STEP):
    dc = "op\nprint v(out) v(in) > op.txt\n"
    if dc_nodes:
        dc += "print " + " ".join(f"v({node})" for node in dc_nodes) + " > dc.txt\n"
    if draws:
        dc += "print " + " ".join(draws) + " > draws.txt\n"
    vectors = " ".join(f"v({node})" for node in saves)
    kept = " ".join(f"v({node})" for node in dict.fromkeys((*saves, *dc_nodes, "out", "in")))
    sources = "\n".join(f"itone{number} 0 src dc 0 sin(0 {amplitude:g} {frequency:g})"
                        for number, (frequency, amplitude) in enumerate(zip(tones, amplitudes), start=1)
                        if amplitude)
    return f"""two-tone {top} code {code}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/{top}.sp
.include {ROOT}/bench/supplies.inc
.include {ROOT}/bench/fixture.inc
{f".include {GUESS}" if guess else "* no operating-point guess"}
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 {top}

* TONES THROUGH THE SOURCE
{sources}

.option {OPTIONS}
.save {kept}
.control
set numdgt=12
alterparam code = {code}
reset
{dc}{"" if op_only else f"tran {step:.12g} {STOP:g} 0 {step:.12g}"}
{"" if op_only else f"wrdata waves.txt {vectors}"}
.endc
.end
"""


def run_deck(folder, text):
    """Run one deck in its own folder; raise on any sign of a failed simulation."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    log = folder / "run.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if ERROR.search(line) and "OSDI" not in line]
    if status or bad:
        raise SimulationFailed(f"{log}: exit {status}; " + "; ".join(bad[:3]))


def output_offset(folder):
    """out minus in at the operating point, which the feedback holds within millivolts."""
    values = dc_points(folder, ("out", "in"), "op.txt")
    return values["out"] - values["in"]


def require_operating_point(folder):
    """A run's operating point must hold out near in."""
    offset = output_offset(folder)
    if abs(offset) > MAX_OFFSET:
        raise SimulationFailed(f"{folder}: the operating point has out - in = {offset:.3f} V")


def choose_guess(folder, top, code, amplitudes=(TONE_AMPLITUDE, TONE_AMPLITUDE), edit=None):
    """True when the typical guess leads to the right operating point, False when only its absence does.

    The typical guess can lead Newton to a second solution at another corner (out near the rail).
    An operating point alone is found with the guess and then without it, and a run fails if
    neither holds out near in. edit changes a deck's text as the caller's own run does.
    """
    edit = edit or (lambda text: text)
    run_deck(folder / "op", edit(deck_text(top, code, amplitudes=amplitudes, op_only=True)))
    offset = output_offset(folder / "op")
    if abs(offset) <= MAX_OFFSET:
        return True
    run_deck(folder / "op", edit(deck_text(top, code, amplitudes=amplitudes, op_only=True, guess=False)))
    (folder / "guess_dropped.txt").write_text(
        f"out - in was {offset:.4f} V with the guess, {output_offset(folder / 'op'):.4f} V without it\n")
    return False


def simulate(folder, top, code, dc_nodes=(), saves=("out",), amplitudes=(TONE_AMPLITUDE, TONE_AMPLITUDE),
             draws=()):
    """Fit of each saved node, keyed by node name, from the operating point that choose_guess finds."""
    guess = choose_guess(folder, top, code, amplitudes)
    run_deck(folder, deck_text(top, code, dc_nodes, saves, amplitudes, draws=draws, guess=guess))
    require_operating_point(folder)
    waves = folder / "waves.txt"
    if not waves.exists():
        raise SimulationFailed(f"{folder}/run.log: no waveform written")
    fits = {}
    for index, node in enumerate(saves):
        time, value = im2.read_wrdata(waves, column=2 * index + 1)
        check_steps(waves, time)
        fits[node] = im2.fit(time, value, *TONES)
    return fits


def check_steps(waves, time, step=STEP):
    """The window must hold the fixed step throughout; a cut step means a failed Newton solve."""
    inside = time[time >= STOP - im2.WINDOW - step / 2]
    expected = round(im2.WINDOW / step) + 1
    if abs(len(inside) - expected) > 1:
        raise SimulationFailed(f"{waves}: {len(inside)} time points in the window where the fixed "
                               f"{step:.4g} s step gives {expected}, so steps were cut")


def draws_printed(folder):
    """Mismatch draws that a deck printed, in its order."""
    values = []
    for line in (folder / "draws.txt").read_text().splitlines():
        match = re.match(r"\s*(@\S+)\s*=\s*(\S+)", line)
        if match:
            values.append((match.group(1), float(match.group(2))))
    return values


def dc_points(folder, nodes, name="dc.txt"):
    values = {}
    for line in (folder / name).read_text().splitlines():
        match = re.match(r"\s*v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [node for node in nodes if node not in values]
    if missing:
        raise SimulationFailed(f"{folder}/{name}: no value for {', '.join(missing)}")
    return values
