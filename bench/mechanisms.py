#!/usr/bin/env python3
"""IM2 mechanism runs at one corner: code sweep, tail impedance, loop gain, shares."""
import argparse
import cmath
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from twotone import MAX_STEP, OPTIONS, ROOT, TONES, SimulationFailed, im2, run_deck, simulate  # noqa: E402
from oro_tia import netlist  # noqa: E402

TOPS = ("oro_tia", "oro_tia_ref")
RESULTS = ROOT / "build" / "mechanisms"
BOLTZMANN_OVER_Q = 8.617333e-5
EMISSION = 1.018  # nf of npn13G2

GROUPS = (("pair", "xxpair_"), ("folds and mirrors", "xxloop_"), ("second stage", "xxstage2_"),
          ("bias", "xxbias_"))
PORTS = ("in", "out", "iref", "trim4", "trim3", "trim2", "trim1", "trim0", "vdd", "dvdd", "0")


def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/bench/supplies.inc\n.include {ROOT}/bench/fixture.inc\n")


def wiring(top, breaks=None):
    cells = netlist.read_subcircuits(ROOT / "spice")
    return "\n".join(netlist.wiring(cells, top, breaks)) + "\n"


def jobs():
    return int(os.environ.get("MECHANISM_JOBS", "3"))


# IM2 AGAINST CODE

def codes():
    return [int(code) for code in os.environ.get("MECHANISM_CODES", " ".join(map(str, range(32)))).split()]


def sweep(work):
    # the end codes of oro_tia first: they fix the im2 bench's search direction
    ends = [("oro_tia", code) for code in (0, 31) if code in codes()]
    tasks = ends + [(top, code) for top in TOPS for code in codes() if (top, code) not in ends]

    def one(task):
        top, code = task
        beat = simulate(work / f"{top}_{code}", top, code)["out"]
        print(f"  {top} code {code:2d}: {1e9 * beat.amplitude:8.2f} nV at {beat.phase_deg:7.1f} deg",
              flush=True)
        return task, beat

    with ThreadPoolExecutor(jobs()) as pool:
        found = dict(pool.map(one, tasks))
    return {top: [{"code": code, "nv": 1e9 * found[top, code].amplitude,
                   "deg": found[top, code].phase_deg,
                   "re": 1e9 * found[top, code].phasor.real,
                   "im": 1e9 * found[top, code].phasor.imag} for code in codes()] for top in TOPS}


# TAIL IMPEDANCE AT THE BEAT

def tail(work):
    result = {}
    for top in TOPS:
        text = (f"tail impedance {top}\n{header()}{wiring(top)}"
                "itail 0 tail dc 0 ac 1\n.option method=gear reltol=1e-4\n.control\nalter iin ac = 0\n"
                "ac lin 1 1meg 1meg\nprint abs(v(tail)) ph(v(tail)) abs(v(out)) ph(v(out)) > tail.txt\n"
                ".endc\n.end\n")
        folder = work / f"tail_{top}"
        run_deck(folder, text)
        values = dict(re.findall(r"^(\S+\(v\(\w+\)\))\s*=\s*(\S+)", (folder / "tail.txt").read_text(), re.M))
        result[top] = {"tail_ohm": float(values["abs(v(tail))"]),
                       "tail_deg": math.degrees(float(values["ph(v(tail))"])),
                       "out_ohm": float(values["abs(v(out))"]),
                       "out_deg": math.degrees(float(values["ph(v(out))"]))}
    return result


# COMPENSATION LOOP GAIN

def loop(work):
    text = (f"compensation loop gain\n{header()}{wiring('oro_tia', {('xbias', 'ga_d'): 'ga_drv'})}"
            "vloop ga_drv ga_d dc 0 ac 1\niloop 0 ga_drv dc 0 ac 0\n"
            ".option method=gear reltol=1e-4\n.control\nalter iin ac = 0\n"
            "ac dec 10 100k 2g\nlet vy1 = v(ga_drv)\nlet jy1 = i(vloop)\n"
            "alter vloop ac = 0\nalter iloop ac = 1\nac dec 10 100k 2g\n"
            "let tloop = -1/(1-1/(2*(ac1.jy1*v(ga_drv) - ac1.vy1*i(vloop)) + ac1.vy1 + i(vloop)))\n"
            "let lmag = abs(tloop)\nlet lph = 180/pi*cph(tloop)\nwrdata loop.txt lmag lph\n.endc\n.end\n")
    folder = work / "loop"
    run_deck(folder, text)
    rows = []
    for line in (folder / "loop.txt").read_text().splitlines():
        fields = [float(field) for field in line.split()]
        rows.append({"hz": fields[0], "mag": fields[1], "deg": fields[3]})
    return rows


# SHARES OF OUTPUT IM2

def shares(work):
    return {top: shares_of(work / top, top) for top in TOPS}


def shares_of(work, top):
    """Each HBT's IM2 current, from its tone voltages, times its transfer to out."""
    flat = netlist.flatten(netlist.read_subcircuits(ROOT / "spice"), top, PORTS)
    devices = []
    for line in flat:
        fields = line.split()
        if len(fields) > 5 and fields[5] == netlist.HBT:
            devices.append((fields[0], fields[1], fields[2], fields[3]))
    saves = sorted({node for device in devices for node in device[2:] if node != "0"} | {"out"})
    body = "\n".join(flat) + "\n"

    # two-tone run with every base and emitter saved
    folder = work / "shares_tran"
    text = (f"two-tone shares\n{header()}{body}"
            + "".join(f"itone{n} 0 src dc 0 sin(0 5u {f:g})\n" for n, f in enumerate(TONES, start=1))
            + f".option {OPTIONS}\n"
            + ".save " + " ".join(f"v({node})" for node in saves) + "\n"
            + ".control\nset numdgt=12\nop\nprint "
            + " ".join(f"@q.{name}.qnpn13g2[ic]" for name, *_ in devices) + " > ic.txt\n"
            + f"tran {MAX_STEP} 3u 0 {MAX_STEP}\nwrdata waves.txt " + " ".join(f"v({node})" for node in saves)
            + "\n.endc\n.end\n")
    run_deck(folder, text)
    currents = {match[0]: float(match[1]) for match in
                re.findall(r"@q\.(\S+)\.qnpn13g2\[ic\]\s*=\s*(\S+)", (folder / "ic.txt").read_text())}
    waves = {node: im2.read_wrdata(folder / "waves.txt", column=2 * index + 1)
             for index, node in enumerate(saves)}
    start, stop = 1e-6, 3e-6

    def tones(node):
        if node == "0":
            return 0j, 0j
        time, value = waves[node]
        return tuple(im2.phasor(time, value, frequency, start, stop) for frequency in TONES)

    time, value = waves["out"]
    out1, out2 = tones("out")
    total = im2.beat(time, value, *TONES).phasor * cmath.exp(1j * (cmath.phase(out2) - cmath.phase(out1)))

    # transfer of a collector-emitter beat current to out at 1 MHz, one device at a time
    sources = [f"iinj_{name} {collector} {emitter} dc 0 ac 0" for name, collector, _, emitter in devices]
    control = ["alter iin ac = 0"]
    for name, *_ in devices:
        control += [f"alter iinj_{name} ac = 1", "ac lin 1 1meg 1meg",
                    f"print real(v(out)) imag(v(out)) > transfer_{name}.txt", f"alter iinj_{name} ac = 0"]
    folder_ac = work / "shares_ac"
    run_deck(folder_ac, f"shares transfer\n{header()}{body}" + "\n".join(sources)
             + "\n.option method=gear reltol=1e-4\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")

    thermal = BOLTZMANN_OVER_Q * (float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15) * EMISSION
    rows = []
    for name, _, base, emitter in devices:
        text = (folder_ac / f"transfer_{name}.txt").read_text()
        transfer = complex(float(re.search(r"real\(v\(out\)\)\s*=\s*(\S+)", text).group(1)),
                           float(re.search(r"imag\(v\(out\)\)\s*=\s*(\S+)", text).group(1)))
        base1, base2 = tones(base)
        emitter1, emitter2 = tones(emitter)
        vbe1, vbe2 = base1 - emitter1, base2 - emitter2
        current = currents[name] / (2 * thermal ** 2) * vbe2 * vbe1.conjugate()
        contribution = current * transfer
        group = next(label for label, prefix in GROUPS if name.startswith(prefix))
        rows.append({"device": name, "group": group, "ic_ua": 1e6 * currents[name],
                     "vbe_tone_mv": 1e3 * abs(vbe1), "im2_na": 1e9 * abs(current),
                     "transfer_ohm": abs(transfer), "re": 1e9 * contribution.real,
                     "im": 1e9 * contribution.imag})
    return {"total_re": 1e9 * total.real, "total_im": 1e9 * total.imag, "devices": rows}


RUNS = {"sweep": sweep, "tail": tail, "loop": loop, "shares": shares}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", default=list(RUNS))
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    RESULTS.mkdir(parents=True, exist_ok=True)
    for run in args.runs:
        print(f"{run}:", flush=True)
        result = RUNS[run](work)
        (RESULTS / f"{run}_{corner}.json").write_text(json.dumps(result, indent=1))
    print("done = 1")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError) as error:
        sys.exit(f"mechanisms: {error!r}")
