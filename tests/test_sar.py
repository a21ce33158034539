import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = 25


def simulate(tmp_path, bench):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    image = tmp_path / "bench.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "oro_sar.sv"), str(ROOT / "tests" / "logic" / bench)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} not printed once:\n{text}"
    return int(found[0])


# SEARCH AGAINST THE STRAIGHT-LINE STAND-IN

def test_search_on_null_line(tmp_path):
    text = simulate(tmp_path, "sar_tb.sv")
    misses = [line for line in text.splitlines() if line.startswith("FAIL")]
    assert figure(text, "cases") == CASES, text
    assert figure(text, "failures") == len(misses), text
    assert misses == [], "oro_sar bench failed:\n" + "\n".join(misses)


# RESET

def test_reset_leaves_no_unknown_output(tmp_path):
    assert figure(simulate(tmp_path, "reset_tb.sv"), "unknown_outputs") == 0
