#!/usr/bin/env python3
"""Real-number model parameters of both tops, measured inside the full netlist at one corner and seed."""
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from oro_tia import model, tops  # noqa: E402

TOPS = ("oro_tia", "oro_tia_ref")


def netlist_text(top):
    return tops.read_netlist(os.environ["SIGNOFF_NETLIST"]) + tops.read_netlist(ROOT / "spice" / f"{top}.sp")


def measure(work, top, tones=model.TONES, name=None):
    """Parameter file of one top, and the model's beat at every code."""
    folder = Path(work) / (name or f"model_{top}")
    parameters = model.measure(folder, top, ROOT, netlist_text(top), tones)
    path = folder / "model.params"
    model.write(parameters, path)
    return parameters, path, model.model_sweep(folder / "sweep", path, ROOT)


def measure_tops(work, names=TOPS):
    with ThreadPoolExecutor(len(names)) as pool:
        return dict(zip(names, pool.map(lambda top: measure(work, top), names)))


def decibels(reference, value):
    return 20 * math.log10(abs(reference) / abs(value))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = measure_tops(work)
    tia, reference = found["oro_tia"], found["oro_tia_ref"]
    print(f"q1a_vbe_v = {tia[0].q1a_vbe:.6g}")
    print(f"{'code':>4s} {'oro_tia nV':>11s} {'oro_tia_ref nV':>15s} {'suppression dB':>15s}")
    for code in range(32):
        print(f"{code:4d} {1e9 * abs(tia[2][code]):11.3f} {1e9 * abs(reference[2][code]):15.3f} "
              f"{decibels(reference[2][16], tia[2][code]):15.2f}")
    best = min(range(32), key=lambda code: abs(tia[2][code]))
    print(f"best_code = {best}")
    print(f"best_suppression_db = {decibels(reference[2][16], tia[2][best]):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (model.MeasurementFailed, KeyError, ValueError) as error:
        sys.exit(f"model_params: {error!r}")
