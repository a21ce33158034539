"""Two-tone transient decks around the signoff header and netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from oro_tia import im2  # noqa: E402

TONES = (400e6, 401e6)
TONE_AMPLITUDE = "5u"
STOP = "3u"
# Trapezoidal steps of 25 ps (the limit is 100 ps) and reltol 1e-6 keep the beat
# at out within about 5 % and 6 deg of a 1e-7 run. The trim array's small nodes
# make 50 ps steps scatter by tens of nV, and gear at 100 ps was 65 % off.
MAX_STEP = "25p"
OPTIONS = "method=trap reltol=1e-6 vntol=1e-10 abstol=1e-15"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|singular matrix", re.I)


class SimulationFailed(RuntimeError):
    pass


def deck_text(top, code, dc_nodes=(), saves=("out",), tones=TONES):
    dc = ""
    if dc_nodes:
        dc = "op\nprint " + " ".join(f"v({node})" for node in dc_nodes) + " > dc.txt\n"
    vectors = " ".join(f"v({node})" for node in saves)
    kept = " ".join(f"v({node})" for node in dict.fromkeys((*saves, *dc_nodes)))
    sources = "\n".join(f"itone{number} 0 src dc 0 sin(0 {TONE_AMPLITUDE} {frequency:g})"
                        for number, frequency in enumerate(tones, start=1))
    return f"""two-tone {top} code {code}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/{top}.sp
.include {ROOT}/bench/supplies.inc
.include {ROOT}/bench/fixture.inc
xdut in out iref trim4 trim3 trim2 trim1 trim0 vdd dvdd 0 {top}

* TONES THROUGH THE SOURCE
{sources}

.option {OPTIONS}
.save {kept}
.control
set numdgt=12
alterparam code = {code}
reset
{dc}tran {MAX_STEP} {STOP} 0 {MAX_STEP}
wrdata waves.txt {vectors}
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


def simulate(folder, top, code, dc_nodes=(), saves=("out",)):
    """Beat at each saved node, keyed by node name."""
    run_deck(folder, deck_text(top, code, dc_nodes, saves))
    waves = folder / "waves.txt"
    if not waves.exists():
        raise SimulationFailed(f"{folder}/run.log: no waveform written")
    beats = {}
    for index, node in enumerate(saves):
        time, value = im2.read_wrdata(waves, column=2 * index + 1)
        beats[node] = im2.beat(time, value, *TONES)
    return beats


def dc_points(folder, nodes):
    values = {}
    for line in (folder / "dc.txt").read_text().splitlines():
        match = re.match(r"\s*v\((\S+)\)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [node for node in nodes if node not in values]
    if missing:
        raise SimulationFailed(f"{folder}/dc.txt: no value for {', '.join(missing)}")
    return values
