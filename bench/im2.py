#!/usr/bin/env python3
"""Two-tone IM2 of oro_tia against oro_tia_ref, at one corner and mismatch seed."""
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from twotone import SimulationFailed, dc_points, im2, simulate  # noqa: E402

MID_CODE = 16
BITS = (16, 8, 4, 2, 1)

# Angle of the beat's change from code 0 to code 31 on oro_tia at tt, from the
# make mechanisms sweep of 2026-12-22 (doc/notes/mechanisms.md). The search keeps
# a bit while the beat's projection on it is negative, below the null. That
# change (16 nV) is no larger than the code-to-code spread of the sweep.
DIRECTION_DEG = 42.6

DC_NODES = ("in", "out", "xdut.vcm", "xdut.tail", "xdut.fa", "xdut.fb", "xdut.fa_d", "xdut.fb_d",
            "xdut.ga", "xdut.gb", "xdut.ha", "xdut.ga_d", "xdut.gb_d", "xdut.n1",
            "xdut.fbias_a", "xdut.fbias_b", "xdut.vbn")


def decibels(reference, value):
    return 20 * math.log10(reference / value)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))

    # BOTH TOPS AT MID CODE, SIDE BY SIDE ON TWO CORES
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(simulate, work / f"{name}_{MID_CODE}", top, MID_CODE, DC_NODES)
                for name, top in (("ref", "oro_tia_ref"), ("tia", "oro_tia"))]
        reference, middle = (run.result()["out"] for run in runs)
    beats = {MID_CODE: middle}

    # DC POINTS SIDE BY SIDE
    tia_dc = dc_points(work / "tia_16", DC_NODES)
    ref_dc = dc_points(work / "ref_16", DC_NODES)
    print(f"{'node':14s} {'oro_tia':>10s} {'oro_tia_ref':>12s} {'diff mV':>9s}")
    for node in DC_NODES:
        print(f"{node:14s} {tia_dc[node]:10.5f} {ref_dc[node]:12.5f} "
              f"{1e3 * (tia_dc[node] - ref_dc[node]):9.3f}")
    dc_diff = max(abs(tia_dc[node] - ref_dc[node]) for node in DC_NODES)

    # FIVE-STEP BISECTION ON THE SIGN OF THE PROJECTED BEAT
    code = 0
    for bit in BITS:
        trial = code | bit
        if trial not in beats:
            beats[trial] = simulate(work / f"tia_{trial}", "oro_tia", trial)["out"]
        side = im2.projection(beats[trial].phasor, DIRECTION_DEG)
        if side < 0:
            code = trial
        print(f"bit {bit:2d}: code {trial:2d} beat {1e9 * beats[trial].amplitude:9.2f} nV "
              f"at {beats[trial].phase_deg:7.1f} deg, projection {1e9 * side:+9.2f} nV, "
              f"{'kept' if side < 0 else 'cleared'}")
    if code not in beats:
        beats[code] = simulate(work / f"tia_{code}", "oro_tia", code)["out"]

    print(f"reference at code {MID_CODE}: {1e9 * reference.amplitude:.2f} nV "
          f"at {reference.phase_deg:.1f} deg")
    print(f"ref_im2_nv = {1e9 * reference.amplitude:.4g}")
    print(f"mid_im2_nv = {1e9 * beats[MID_CODE].amplitude:.4g}")
    print(f"trimmed_im2_nv = {1e9 * beats[code].amplitude:.4g}")
    print(f"trimmed_code = {code}")
    print(f"dc_diff_mv = {1e3 * dc_diff:.4g}")
    print(f"pretrim_db = {decibels(reference.amplitude, beats[MID_CODE].amplitude):.4g}")
    print(f"suppression_db = {decibels(reference.amplitude, beats[code].amplitude):.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, ValueError) as error:
        sys.exit(f"im2: {error}")
