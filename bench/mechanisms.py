#!/usr/bin/env python3
"""IM2 mechanism runs at one corner: code sweep, null and slope, floor and its attribution, tone frequency."""
import argparse
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from twotone import (GUESS, ROOT, STEP, TONE_AMPLITUDE, TONES, SimulationFailed, check_steps,  # noqa: E402
                     choose_guess, deck_text, im2, require_operating_point, run_deck, simulate)
from im2 import trim_capacitance  # noqa: E402

TOPS = ("oro_tia", "oro_tia_ref")
RESULTS = ROOT / "build" / "mechanisms"
CORNER_CODES = (0, 8, 16, 24, 31)
BEATS = (0.5e6, 1e6, 2e6)
TONE_LOWS = (400e6, 800e6, 1200e6, 1600e6, 2000e6, 2400e6)
TONE_BEAT = 1e6
TONE_REFERENCE_CODE = 16


def jobs():
    return int(os.environ.get("MECHANISM_JOBS", "6"))


def parallel(function, tasks):
    with ThreadPoolExecutor(jobs()) as pool:
        return list(pool.map(function, tasks))


def sweep_codes():
    return [int(code) for code in os.environ.get("MECHANISM_CODES", " ".join(map(str, range(32)))).split()]


def tone_code():
    return int(os.environ.get("MECHANISM_TONE_CODE", "19"))  # best code of the 400 MHz sweep at tt


def beat_record(beat):
    return {"nv": 1e9 * beat.amplitude, "deg": beat.phase_deg,
            "re": 1e9 * beat.phasor.real, "im": 1e9 * beat.phasor.imag}


# VARIANT NETLISTS

def variant(work, name, edit):
    """A copy of the signoff netlist with one change, for a diagnostic run only."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    changed = edit(text)
    if changed == text:
        raise SimulationFailed(f"variant {name}: the edit changed nothing")
    path = work / f"netlist_{name}.spice"
    path.write_text(changed)
    return path


def without_self_heating(text):
    return re.sub(r"(?im)^(x\S+ .* npn13G2 .*?)(\s*;.*)?$", lambda m: m.group(1) + " selft=0", text)


def with_plain_trim(capacitance):
    def edit(text):
        body = (f".subckt oro_trim tail trim4 trim3 trim2 trim1 trim0 dvdd vdd vss\n"
                f"ctrim tail vss {capacitance:.6e}\n.ends oro_trim")
        return re.sub(r"(?ims)^\.subckt oro_trim .*?^\.ends oro_trim\b", body, text)
    return edit


def with_quiet_vcm(text):
    # a 1 nF diagnostic capacitor holds Q1b's base still at the tones and the beat
    return re.sub(r"(?im)^(\.ends oro_bias)", "cdiag_vcm vcm vss 1n\n\\1", text, count=1)


def without_trim_guess(work):
    """The two-tone guess without the trim's nodes, for a copy whose trim is a plain capacitor.

    ngspice rejects a code-dependent guess on a node that the copy does not have.
    """
    path = work / "nodeset_top_notrim.inc"
    lines = GUESS.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "xdut.xtrim." not in line) + "\n")
    return path


def run(folder, top, code, netlist=None, tones=TONES, amplitudes=(TONE_AMPLITUDE, TONE_AMPLITUDE), guess=None):
    def edit(text):
        if netlist:
            text = text.replace(os.environ["SIGNOFF_NETLIST"], str(netlist))
        if guess:
            text = text.replace(str(GUESS), str(guess))
        return text

    with_guess = choose_guess(folder, top, code, amplitudes, edit)
    run_deck(folder, edit(deck_text(top, code, amplitudes=amplitudes, tones=tones, guess=with_guess)))
    require_operating_point(folder)
    time, value = im2.read_wrdata(folder / "waves.txt")
    return im2.fit(time, value, *tones).beat


# IM2 AGAINST CODE

def reference_codes():
    return [int(code) for code in os.environ.get("MECHANISM_REF_CODES", "0 8 16 24 31").split()]


def sweep(work):
    tasks = [("oro_tia", code) for code in sweep_codes()] + [("oro_tia_ref", code) for code in reference_codes()]
    beats = parallel(lambda task: run(work / f"{task[0]}_{task[1]}", *task), tasks)
    found = dict(zip(tasks, beats))
    return {top: [{"code": code, **beat_record(found[top, code])} for code in codes]
            for top, codes in (("oro_tia", sweep_codes()), ("oro_tia_ref", reference_codes()))}


# NULL AND SLOPE AT THIS CORNER

def null(work):
    caps = trim_capacitance(work)
    tasks = [("oro_tia", code) for code in CORNER_CODES] + [("oro_tia_ref", 16)]
    beats = dict(zip(tasks, parallel(lambda task: run(work / f"null_{task[0]}_{task[1]}", *task), tasks)))
    codes = list(CORNER_CODES)
    position, slope, floor, scatter = im2.null_line([caps[code] for code in codes],
                                                   [beats["oro_tia", code].phasor for code in codes])
    return {"caps_ff": list(1e15 * caps),
            "codes": [{"code": code, **beat_record(beats["oro_tia", code])} for code in codes],
            "reference": beat_record(beats["oro_tia_ref", 16]),
            "null_ff": 1e15 * position, "null_code": im2.code_position(caps, position),
            "slope_nv_per_ff": 1e9 * 1e-15 * abs(slope), "slope_deg": math.degrees(np.angle(slope)),
            "floor_nv": 1e9 * floor, "scatter_nv": 1e9 * scatter}


# FLOOR AGAINST BEAT FREQUENCY AND ITS ATTRIBUTION

def near_null(work, caps):
    """Two codes either side of the null, from a quick line through codes 8 and 24."""
    beats = parallel(lambda code: run(work / f"probe_{code}", "oro_tia", code), (8, 24))
    position = im2.null_line([caps[8], caps[24]], [beat.phasor for beat in beats])[0]
    centre = int(round(np.clip(im2.code_position(caps, position), 4, 27)))
    return centre - 4, centre + 4


def floor_at(work, name, caps, codes, netlist=None, tones=TONES, per_code=None, guess=None):
    """Null line through two codes and the reference; per_code gives each code its own netlist."""
    netlists = per_code or {code: netlist for code in codes}
    beats = parallel(lambda code: run(work / f"{name}_{code}", "oro_tia", code, netlists[code], tones,
                                      guess=guess), codes)
    reference = run(work / f"{name}_ref", "oro_tia_ref", 16, netlist, tones, guess=guess)
    position, slope, floor, _ = im2.null_line([caps[code] for code in codes], [b.phasor for b in beats])
    return {"codes": [{"code": code, **beat_record(beat)} for code, beat in zip(codes, beats)],
            "reference": beat_record(reference), "null_code": im2.code_position(caps, position),
            "slope_nv_per_ff": 1e9 * 1e-15 * abs(slope), "floor_nv": 1e9 * floor}


def floor(work):
    caps = trim_capacitance(work)
    codes = near_null(work, caps)
    middle = caps[(codes[0] + codes[1]) // 2]
    # The plain-capacitor copy has no code: each of the two codes gets a capacitor of that code's value.
    plain = {code: variant(work, f"plaintrim_{code}", with_plain_trim(caps[code])) for code in codes}
    cases = [(f"{beat / 1e6:g} MHz", dict(name=f"beat_{beat / 1e6:g}", tones=(TONES[0], TONES[0] + beat)))
             for beat in BEATS]
    cases += [("kit self-heating off", dict(name="variant_0", netlist=variant(work, "selft0", without_self_heating))),
              ("plain capacitor for the trim", dict(name="variant_1", per_code=plain, guess=without_trim_guess(work),
                                                    netlist=variant(work, "plaintrim", with_plain_trim(middle)))),
              ("Q1b's base held by 1 nF", dict(name="variant_2", netlist=variant(work, "quietvcm", with_quiet_vcm)))]
    with ThreadPoolExecutor(len(cases)) as pool:
        found = list(pool.map(lambda case: floor_at(work, caps=caps, codes=codes, **case[1]), cases))
    results = dict(zip((label for label, _ in cases), found))
    beats = {label: results[label] for label, _ in cases[:len(BEATS)]}
    attribution = {label: results[label] for label, _ in cases[len(BEATS):]}

    # tones away from 400 MHz at the 400 MHz null, against the reference
    trimmed = int(round(np.clip(beats["1 MHz"]["null_code"], 0, 31)))
    lows = (400e6, 900e6, 1800e6)
    held_tasks = [(top, code, low) for low in lows for top, code in (("oro_tia", trimmed), ("oro_tia_ref", 16))]
    held = dict(zip(held_tasks, parallel(
        lambda task: run(work / f"held_{task[2] / 1e6:g}_{task[0]}", task[0], task[1], tones=(task[2], task[2] + 1e6)),
        held_tasks)))
    held_out = {}
    for low in lows:
        tia, reference = held["oro_tia", trimmed, low], held["oro_tia_ref", 16, low]
        held_out[f"{low / 1e6:g}/{low / 1e6 + 1:g} MHz"] = {
            "oro_tia": beat_record(tia), "reference": beat_record(reference),
            "suppression_db": 20 * math.log10(reference.amplitude / tia.amplitude)}
    return {"codes": list(codes), "beats": beats, "attribution": attribution,
            "trimmed_code": trimmed, "held_out": held_out}


# IM2 AGAINST TONE FREQUENCY

def tone_step(frequency):
    """The 400 MHz step over a whole number, so the lower tone keeps at least its steps per period.

    A whole divisor keeps the step a divisor of STOP and of the fit window, which the fit and
    check_steps rely on.
    """
    return STEP / math.ceil(frequency / TONES[0] - 1e-9)


def tone_run(folder, top, code, low):
    pair = (low, low + TONE_BEAT)
    step = tone_step(low)
    started = monotonic()
    with_guess = choose_guess(folder, top, code)
    run_deck(folder, deck_text(top, code, tones=pair, guess=with_guess, step=step))
    require_operating_point(folder)
    time, value = im2.read_wrdata(folder / "waves.txt")
    fit = im2.fit(time, value, *pair)

    # A cut step is recorded against the row, not raised, so one bad run does not lose the others.
    try:
        check_steps(folder / "waves.txt", time, step)
        steps_cut = ""
    except SimulationFailed as error:
        steps_cut = str(error)
        print(f"tones: {steps_cut}", flush=True)
    return {**beat_record(fit.beat), "second_harmonic_nv": 1e9 * abs(fit.harmonics[0]),
            "steps_cut": steps_cut, "wall_s": monotonic() - started}


def tones(work):
    code = tone_code()
    tops = (("oro_tia", code), ("oro_tia_ref", TONE_REFERENCE_CODE))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = monotonic()

    # Highest tones first: their runs are the longest, so the workers finish close together.
    tasks = [(top, top_code, low) for low in sorted(TONE_LOWS, reverse=True) for top, top_code in tops]
    found = dict(zip(tasks, parallel(
        lambda task: tone_run(work / f"tones_{task[2] / 1e6:g}_{task[0]}", *task), tasks)))

    rows = []
    for low in TONE_LOWS:
        tia, reference = found["oro_tia", code, low], found["oro_tia_ref", TONE_REFERENCE_CODE, low]
        rows.append({"low_mhz": low / 1e6, "high_mhz": (low + TONE_BEAT) / 1e6, "step_ps": 1e12 * tone_step(low),
                     "oro_tia": tia, "reference": reference,
                     "suppression_db": 20 * math.log10(reference["nv"] / tia["nv"])})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"code": code, "reference_code": TONE_REFERENCE_CODE, "jobs": jobs(), "rows": rows,
            "cpu_s": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime,
            "wall_s": monotonic() - started}


RUNS = {"sweep": sweep, "null": null, "floor": floor, "tones": tones}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    # tones has its own bench and target, outside make mechanisms
    parser.add_argument("runs", nargs="*", default=["sweep", "null", "floor"])
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    RESULTS.mkdir(parents=True, exist_ok=True)
    for name in args.runs:
        print(f"{name}:", flush=True)
        result = RUNS[name](work)
        (RESULTS / f"{name}_{corner}.json").write_text(json.dumps(result, indent=1))
        print(json.dumps(result)[:2000], flush=True)
    print("done = 1")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError, KeyError) as error:
        sys.exit(f"mechanisms: {error!r}")
