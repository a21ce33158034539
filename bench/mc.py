#!/usr/bin/env python3
"""One mismatch sample on the real-number model: searched code and suppression after trim."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import ROOT, decibels, measure_tops, model  # noqa: E402

MID_CODE = 16
TARGET_DB = 20


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = measure_tops(work)
    _, tia_path, _ = found["oro_tia"]
    reference = found["oro_tia_ref"][2][MID_CODE]
    searched, best, sweep = model.search(work / "search", tia_path, ROOT)
    suppression = decibels(reference, sweep[searched])
    print(f"reference at code {MID_CODE}: {1e9 * abs(reference):.2f} nV")
    print(f"searched code {searched}: {1e9 * abs(sweep[searched]):.2f} nV; best code {best}: "
          f"{1e9 * abs(sweep[best]):.2f} nV")
    print(f"searched_code = {searched}")
    print(f"suppression_db = {suppression:.4g}")
    print(f"reaches_20db = {int(suppression >= TARGET_DB)}")


if __name__ == "__main__":
    try:
        main()
    except (model.MeasurementFailed, KeyError, ValueError) as error:
        sys.exit(f"mc: {error!r}")
