#!/usr/bin/env python3
"""The real-number model against two-tone transistor runs of oro_tia, at one corner and seed."""
import cmath
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from im2 import trim_capacitance  # noqa: E402
from model_params import measure  # noqa: E402
from model_params import model  # noqa: E402
from twotone import SimulationFailed, draws_printed, im2, simulate  # noqa: E402

MID_CODE = 16
END_CODES = (0, 31)
CODES = (MID_CODE, *END_CODES)
Q1A_VBE = "@q.xdut.xpair.xq1a.qnpn13g2[vbe]"


def error_db(model_beat, transistor_beat):
    return abs(20 * math.log10(abs(model_beat) / abs(transistor_beat)))


def null_code(caps, beats):
    """Null of the in-phase fit through the three codes, as a fractional code."""
    null, _, floor, _ = im2.null_line([caps[code] for code in CODES], [beats[code] for code in CODES])
    return im2.code_position(caps, null), floor


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    caps = trim_capacitance(work)

    # MODEL AND TRANSISTORS SIDE BY SIDE
    with ThreadPoolExecutor(len(CODES) + 1) as pool:
        measured = pool.submit(measure, work, "oro_tia")
        runs = {code: pool.submit(simulate, work / f"tia_{code}", "oro_tia", code,
                                  draws=(Q1A_VBE,) if code == MID_CODE else ())
                for code in CODES}
        parameters, _, model_beats = measured.result()
        transistor = {code: run.result()["out"].beat.phasor for code, run in runs.items()}

    vbe = dict(draws_printed(work / f"tia_{MID_CODE}"))[Q1A_VBE]
    print(f"q1a_vbe_model_v = {parameters.q1a_vbe:.6g}")
    print(f"q1a_vbe_transistor_v = {vbe:.6g}")
    for code in CODES:
        print(f"code {code:2d}: model {1e9 * abs(model_beats[code]):8.2f} nV at "
              f"{math.degrees(cmath.phase(model_beats[code])):7.1f} deg, transistors "
              f"{1e9 * abs(transistor[code]):8.2f} nV at {math.degrees(cmath.phase(transistor[code])):7.1f} deg")
        print(f"model_im2_nv_{code} = {1e9 * abs(model_beats[code]):.4g}")
        print(f"transistor_im2_nv_{code} = {1e9 * abs(transistor[code]):.4g}")

    print(f"error_mid_db = {error_db(model_beats[MID_CODE], transistor[MID_CODE]):.4g}")
    print(f"error_end_db = {max(error_db(model_beats[code], transistor[code]) for code in END_CODES):.4g}")

    # NULLS BY ONE METHOD
    model_null, model_floor = null_code(caps, model_beats)
    transistor_null, transistor_floor = null_code(caps, transistor)
    print(f"null_model_code = {model_null:.4g}")
    print(f"null_transistor_code = {transistor_null:.4g}")
    print(f"null_error_codes = {abs(model_null - transistor_null):.4g}")
    print(f"floor_model_nv = {1e9 * model_floor:.4g}")
    print(f"floor_transistor_nv = {1e9 * transistor_floor:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationFailed, model.MeasurementFailed, ValueError, KeyError) as error:
        sys.exit(f"agree: {error!r}")
