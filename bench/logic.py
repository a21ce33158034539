#!/usr/bin/env python3
"""oro_sar's self-checking testbench around the real-number model, on the tt parameters and the committed ones."""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import ROOT, measure, model  # noqa: E402

CASES = ROOT / "tests" / "cases"
COMMITTED = ("ss_cold", "ff_hot", "mismatch_1", "mismatch_2")
CASES_PER_FILE = 6
SOURCES = (ROOT / "rtl" / "oro_sar.sv", ROOT / "model" / "oro_tia_model.sv", ROOT / "bench" / "logic_tb.sv")


def count(output, name, label):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise model.MeasurementFailed(f"logic_tb {label}: '{name} = N' printed {len(found)} times")
    return int(found[0])


def simulate(work, files):
    """Runs the testbench once for each parameter file; the restart case uses the next file's model."""
    labels = list(files)
    cases = failures = 0
    for index, label in enumerate(labels):
        other = files[labels[(index + 1) % len(labels)]]
        output = model.icarus(Path(work) / label, SOURCES, "logic_tb",
                              {"PARAMETERS": f'"{files[label].resolve()}"',
                               "OTHER_PARAMETERS": f'"{other.resolve()}"', "LABEL": f'"{label}"'})
        for line in output.splitlines():
            if line.startswith(("model ", "case ", "FAIL ")):
                print(line)
        file_cases, file_failures = count(output, "cases", label), count(output, "failures", label)
        misses = sum(line.startswith("FAIL ") for line in output.splitlines())
        if file_cases != CASES_PER_FILE or file_failures != misses:
            raise model.MeasurementFailed(f"logic_tb {label}: {file_cases} cases and {file_failures} failures "
                                          f"for {misses} FAIL lines, expected {CASES_PER_FILE} cases")
        cases += file_cases
        failures += file_failures
    return cases, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tt", type=Path, help="parameter file at tt, in place of measuring it")
    parser.add_argument("--committed", action="store_true", help="the committed parameter files alone")
    args = parser.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    files = {}
    if args.tt:
        files["tt"] = args.tt
    elif not args.committed:
        files["tt"] = measure(work, "oro_tia")[1]
    for label in COMMITTED:
        files[label] = CASES / f"model_{label}.params"
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise model.MeasurementFailed(f"no parameter file {', '.join(missing)}")

    cases, failures = simulate(work / "logic", files)
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (model.MeasurementFailed, KeyError, ValueError, OSError) as error:
        sys.exit(f"logic: {error!r}")
