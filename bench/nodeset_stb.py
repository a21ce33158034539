#!/usr/bin/env python3
"""Write bench/nodeset_stb.inc, the stability bench's full operating-point guess.

The hot mismatch samples of the stability bench (85 C) send the first Newton steps far enough
that the HBT thermal nodes read NaN, and gmin and source stepping then fail; a guess for every
node from the nominal typical operating point converges them (doc/notes/hot-mismatch-op.md).
Input: the `print all` listing that bench/oplist.sp leaves in its run folder (make nodeset).
"""
import sys
from pathlib import Path

HEADER = """* GENERATED FILE: written by bench/nodeset_stb.py from bench/oplist.sp (make nodeset); do not edit.
* Operating-point guess for every node of the stability bench, from the nominal typical
* operating point at 27 C. Regenerate after any change of the netlist's nodes.
"""


def nodes(listing):
    """Node voltages of an ngspice `print all` listing, without branch currents or device-internal nodes."""
    found = []
    for line in listing.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if "#" in name or name.startswith("n."):
            continue
        found.append((name, float(value)))
    if not found:
        raise SystemExit("nodeset_stb: no node voltage in the listing")
    return found


def main():
    listing = Path(sys.argv[1]).read_text()
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path(__file__).with_name("nodeset_stb.inc")
    lines = [f".nodeset v({name})={value:.4f}" for name, value in nodes(listing)]
    out.write_text(HEADER + "\n".join(lines) + "\n")
    print(f"nodeset_stb: {len(lines)} nodes written to {out}")


if __name__ == "__main__":
    main()
