#!/usr/bin/env python3
"""Null sweep of one mismatch sample: both tops, the trim codes around the null, the best code."""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mechanisms import RESULTS, beat_record, parallel, run  # noqa: E402
from im2 import decibels, trim_capacitance  # noqa: E402
from twotone import im2  # noqa: E402

SWEEP_CODES = (0, 8, 16, 24, 31)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = os.environ.get("SIGNOFF_SEED", "") or "nominal"
    caps = trim_capacitance(work)
    tasks = [("oro_tia_ref", 16)] + [("oro_tia", code) for code in SWEEP_CODES]
    beats = dict(zip(tasks, parallel(lambda task: run(work / f"{task[0]}_{task[1]}", *task), tasks)))
    reference = beats["oro_tia_ref", 16]
    position, slope, floor, scatter = im2.null_line([caps[code] for code in SWEEP_CODES],
                                                   [beats["oro_tia", code].phasor for code in SWEEP_CODES])
    null_code = im2.code_position(caps, position)
    best = int(np.argmin(np.abs(caps - position)))
    trimmed = beats.get(("oro_tia", best)) or run(work / f"oro_tia_{best}", "oro_tia", best)
    record = {"seed": seed, "reference": beat_record(reference),
              "codes": [{"code": code, **beat_record(beats["oro_tia", code])} for code in SWEEP_CODES],
              "null_code": null_code, "best_code": best, "trimmed": beat_record(trimmed),
              "slope_nv_per_ff": 1e9 * 1e-15 * abs(slope), "floor_nv": 1e9 * floor,
              "scatter_nv": 1e9 * scatter,
              "suppression_db": decibels(reference.amplitude, trimmed.amplitude)}
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"mismatch_{seed}.json").write_text(json.dumps(record, indent=1))
    print(f"ref_im2_nv = {1e9 * reference.amplitude:.4g}")
    print(f"null_code = {null_code:.4g}")
    print(f"best_code = {best}")
    print(f"trimmed_im2_nv = {1e9 * trimmed.amplitude:.4g}")
    print(f"suppression_db = {record['suppression_db']:.4g}")


if __name__ == "__main__":
    main()
