#!/usr/bin/env python3
"""Two-tone IM2 of oro_tia against oro_tia_ref, at one corner and mismatch seed."""
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from twotone import (ROOT, TONE_AMPLITUDE, SimulationFailed, dc_points, draws_printed,  # noqa: E402
                     run_deck, simulate)
from model_params import measure_tops, model  # noqa: E402
from oro_tia import tops  # noqa: E402

MID_CODE = 16
CODES = range(32)
TRIM_FREQUENCY = 400e6

DC_NODES = ("in", "out", "xdut.vcm", "xdut.tail", "xdut.fa", "xdut.fb", "xdut.ga", "xdut.gb",
            "xdut.n1", "xdut.xbias.vgr", "xdut.xbias.tail_r")


def decibels(reference, value):
    return 20 * math.log10(reference / value)


# TRIM CAPACITANCE PER CODE

def trim_capacitance(work):
    """Capacitance that oro_trim adds to the tail at 400 MHz, for every code, at this corner."""
    text = f"""trim capacitance
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
xtrim tail t4 t3 t2 t1 t0 dvdd vdd 0 oro_trim
vvdd vdd 0 {{vdd}}
vdvdd dvdd 0 {{dvdd}}
vtail tail 0 dc 0.85 ac 1
.param code = 0
.param bit4 = {{floor(code/16)}}
.param bit3 = {{floor(code/8) - 2*floor(code/16)}}
.param bit2 = {{floor(code/4) - 2*floor(code/8)}}
.param bit1 = {{floor(code/2) - 2*floor(code/4)}}
.param bit0 = {{code - 2*floor(code/2)}}
vt4 t4 0 {{bit4*dvdd}}
vt3 t3 0 {{bit3*dvdd}}
vt2 t2 0 {{bit2*dvdd}}
vt1 t1 0 {{bit1*dvdd}}
vt0 t0 0 {{bit0*dvdd}}
.option method=gear reltol=1e-6
.control
let code = 0
while code < 32
  alterparam code = $&code
  reset
  ac lin 1 {TRIM_FREQUENCY:g} {TRIM_FREQUENCY:g}
  let farad = imag(-i(vtail))/(2*pi*{TRIM_FREQUENCY:g})
  echo "trim_code_$&code = $&farad"
  let code = code + 1
end
.endc
.end
"""
    folder = work / "trim"
    run_deck(folder, text)
    found = dict(re.findall(r"^trim_code_(\d+) = (\S+)", (folder / "run.log").read_text(), re.M))
    if sorted(map(int, found)) != list(CODES):
        raise SimulationFailed(f"{folder}/run.log: capacitance missing for some trim codes")
    return np.array([float(found[str(code)]) for code in CODES])


# SHARED DEVICES

def shared_devices():
    """Draw vectors of each top, after checking that the tops differ only in the loop's feed."""
    tia = (ROOT / "spice" / "oro_tia.sp").read_text()
    ref = (ROOT / "spice" / "oro_tia_ref.sp").read_text()
    cells = tops.subcircuits(tops.read_netlist(os.environ["SIGNOFF_NETLIST"]) + tia + ref)
    problems = tops.top_differences(tia, ref) + tops.loop_differences(cells)
    if problems:
        raise SimulationFailed("the tops differ beyond the loop's feed: " + "; ".join(problems[:4]))
    return tops.draw_vectors(cells, "oro_tia"), tops.draw_vectors(cells, "oro_tia_ref")


def compare_draws(tia, ref):
    if len(tia) != len(ref) or not tia:
        raise SimulationFailed(f"{len(tia)} mismatch draws printed for oro_tia, {len(ref)} for oro_tia_ref")
    for (name, mine), (other, theirs) in zip(tia, ref):
        if name != other or abs(mine - theirs) > 1e-9 * abs(mine):
            raise SimulationFailed(f"mismatch draw differs between the tops: {name} = {mine:.9g}, "
                                   f"{other} = {theirs:.9g}")
    return len(tia)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    tia_draws, ref_draws = shared_devices()

    # REFERENCE, MID CODE AND METHOD CHECKS, BESIDE THE SEARCH ON THE MODEL
    full = (TONE_AMPLITUDE, TONE_AMPLITUDE)
    tasks = {"ref": ("oro_tia_ref", MID_CODE, DC_NODES, full, ref_draws),
             f"tia_{MID_CODE}": ("oro_tia", MID_CODE, DC_NODES, full, tia_draws)}
    if corner == "tt":
        tasks["ref_half"] = ("oro_tia_ref", MID_CODE, (), (TONE_AMPLITUDE / 2, TONE_AMPLITUDE / 2), ())
        tasks["ref_one_tone"] = ("oro_tia_ref", MID_CODE, (), (TONE_AMPLITUDE, 0.0), ())
    with ThreadPoolExecutor(len(tasks) + 2) as pool:
        futures = {name: pool.submit(simulate, work / name, *task[:3], amplitudes=task[3], draws=task[4])
                   for name, task in tasks.items()}
        models = measure_tops(work)
        searched, best, sweep = model.search(work / "search", models["oro_tia"][1], ROOT)
        if searched != MID_CODE:
            futures[f"tia_{searched}"] = pool.submit(simulate, work / f"tia_{searched}", "oro_tia", searched)
        fits = {name: future.result()["out"] for name, future in futures.items()}

    # DC POINTS SIDE BY SIDE
    tia_dc = dc_points(work / f"tia_{MID_CODE}", DC_NODES)
    ref_dc = dc_points(work / "ref", DC_NODES)
    print(f"{'node':18s} {'oro_tia':>10s} {'oro_tia_ref':>12s} {'diff mV':>9s}")
    for node in DC_NODES:
        print(f"{node:18s} {tia_dc[node]:10.5f} {ref_dc[node]:12.5f} "
              f"{1e3 * (tia_dc[node] - ref_dc[node]):9.3f}")
    dc_diff = max(abs(tia_dc[node] - ref_dc[node]) for node in DC_NODES)
    draws = compare_draws(draws_printed(work / f"tia_{MID_CODE}"), draws_printed(work / "ref"))
    print(f"mismatch draws equal in both tops: {draws} HBT areas and MIM scales")

    # TRIMMED CODE FROM THE SEARCH
    for name, fit in fits.items():
        print(f"{name:13s} {1e9 * fit.beat.amplitude:8.2f} nV at {fit.beat.phase_deg:7.1f} deg, "
              f"2 MHz {1e9 * abs(fit.harmonics[0]):6.2f} nV")
    reference = fits["ref"].beat
    trimmed = fits[f"tia_{searched}"].beat
    model_reference = models["oro_tia_ref"][2][MID_CODE]
    print(f"model: reference {1e9 * abs(model_reference):.2f} nV, oro_tia {1e9 * abs(sweep[searched]):.2f} nV "
          f"at the searched code, best code of its sweep {best}")
    print(f"ref_im2_nv = {1e9 * reference.amplitude:.4g}")
    print(f"mid_im2_nv = {1e9 * fits[f'tia_{MID_CODE}'].beat.amplitude:.4g}")
    print(f"trimmed_im2_nv = {1e9 * trimmed.amplitude:.4g}")
    print(f"trimmed_code = {searched}")
    print(f"model_best_code = {best}")
    print(f"model_suppression_db = {decibels(abs(model_reference), abs(sweep[searched])):.4g}")
    print(f"dc_diff_mv = {1e3 * dc_diff:.4g}")
    print(f"pretrim_db = {decibels(reference.amplitude, fits[f'tia_{MID_CODE}'].beat.amplitude):.4g}")
    print(f"suppression_db = {decibels(reference.amplitude, trimmed.amplitude):.4g}")

    # METHOD CHECKS
    if corner == "tt":
        half = fits["ref_half"].beat
        one_tone = fits["ref_one_tone"].beat
        print(f"half amplitude: {1e9 * half.amplitude:.3f} nV at {half.phase_deg:.1f} deg; "
              f"one tone: {1e9 * one_tone.amplitude:.3f} nV")
        print(f"square_law_db = {decibels(reference.amplitude, half.amplitude):.4g}")
        print(f"floor_db = {decibels(reference.amplitude, one_tone.amplitude):.4g}")

    dropped = sorted(path.parent.name for path in work.glob("*/guess_dropped.txt"))
    if dropped:
        print(f"runs made again without the operating-point guess: {', '.join(dropped)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, model.MeasurementFailed, ValueError) as error:
        sys.exit(f"im2: {error}")
