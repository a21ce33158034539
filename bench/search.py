#!/usr/bin/env python3
"""oro_sar searching the real-number model of oro_tia, against a 32-code sweep of the same model."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import ROOT, measure, model  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, path, _ = measure(work, "oro_tia")
    searched, best, sweep = model.search(work / "search", path, ROOT)
    for code in range(32):
        print(f"code {code:2d}: {1e9 * abs(sweep[code]):8.3f} nV at {math.degrees(math.atan2(sweep[code].imag, sweep[code].real)):7.1f} deg")
    print(f"searched_code = {searched}")
    print(f"best_code = {best}")
    print(f"code_error = {abs(searched - best)}")


if __name__ == "__main__":
    try:
        main()
    except (model.MeasurementFailed, KeyError, ValueError) as error:
        sys.exit(f"search: {error!r}")
