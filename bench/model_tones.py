#!/usr/bin/env python3
"""The real-number model of both tops at tone pairs from 400/401 MHz to 2400/2401 MHz, at one corner."""
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import ROOT, decibels, measure, model  # noqa: E402

LOWER_TONES = (400e6, 800e6, 1200e6, 1600e6, 2000e6, 2400e6)
MID_CODE = 16
RESULTS = ROOT / "build" / "mechanisms"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    results = []
    trimmed = None
    for lower in LOWER_TONES:
        tones = (lower, lower + 1e6)
        with ThreadPoolExecutor(2) as pool:
            (_, tia, tia_beats), (_, _, reference_beats) = pool.map(
                lambda top: measure(work, top, tones, f"model_{lower / 1e6:g}_{top}"), ("oro_tia", "oro_tia_ref"))
        if trimmed is None:
            trimmed, _, _ = model.search(work / "search", tia, ROOT)
        row = {"lower_mhz": lower / 1e6, "code": trimmed,
               "oro_tia_nv": 1e9 * abs(tia_beats[trimmed]),
               "best_code": min(range(32), key=lambda code: abs(tia_beats[code])),
               "best_nv": 1e9 * min(abs(beat) for beat in tia_beats.values()),
               "reference_nv": 1e9 * abs(reference_beats[MID_CODE])}
        row["suppression_db"] = decibels(row["reference_nv"], row["oro_tia_nv"])
        results.append(row)
        print(f"{lower / 1e6:6g} MHz: oro_tia {row['oro_tia_nv']:8.2f} nV at code {trimmed}, reference "
              f"{row['reference_nv']:8.2f} nV, {row['suppression_db']:6.2f} dB; best code there {row['best_code']} "
              f"({row['best_nv']:.2f} nV)", flush=True)
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"model_tones_{corner}.json").write_text(json.dumps(results, indent=1))
    print("done = 1")


if __name__ == "__main__":
    try:
        main()
    except (model.MeasurementFailed, KeyError, ValueError) as error:
        sys.exit(f"model_tones: {error!r}")
