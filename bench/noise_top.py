"""List the largest input-referred noise contributors of the last .noise run."""
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(onoise_\S+|inoise_spectrum|onoise_spectrum)\s*=\s*(\S+)")


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "contributors.txt"
    values = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "inoise_spectrum" not in values or "onoise_spectrum" not in values:
        sys.exit(f"{path}: no noise spectrum in the file")

    # device totals only, referred to the input by the run's own gain
    scale = values["inoise_spectrum"] / values["onoise_spectrum"]
    totals = {name[len("onoise_"):]: value * scale * 1e12 for name, value in values.items()
              if name != "onoise_spectrum" and not name.endswith(("_thermal", "_1overf", "_shot", "_flicker"))}
    print("input-referred contributors at 100 kHz, pA/rtHz:")
    for name, value in sorted(totals.items(), key=lambda item: -item[1])[:12]:
        print(f"  {name:48s} {value:7.3f}")


if __name__ == "__main__":
    main()
