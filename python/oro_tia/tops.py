"""The two tops, oro_tia and oro_tia_ref, share every device but the loop's two feed capacitors.

    python3 -m oro_tia.tops EXTRACTED_ORO_LOOP OUTPUT
        writes oro_loop_ref from an extracted oro_loop, with the feed capacitors' top plates on vss
"""
import argparse
import sys
from pathlib import Path

FEEDS = {("ga", "fxa"), ("gb", "fxb")}  # nodes of the feed capacitors in oro_loop
HBT = "npn13g2"
MIM = "cap_cmim"


def read_netlist(path, depth=0):
    """A netlist's text with its .include files inlined."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include" and depth < 4:
            target = Path(" ".join(fields[1:]).strip("\"'"))
            lines.append(read_netlist(target if target.is_absolute() else path.parent / target, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Each .subckt as (ports, device lines split into fields), by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = found[fields[1]] = (tuple(fields[2:]), [])
        elif fields[0] == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("."):
            current[1].append(tuple(fields))
    return found


def kit_cell(fields):
    """Cell name of an x line: the last field that is not a parameter."""
    return [field for field in fields[1:] if "=" not in field][-1]


def is_feed(fields):
    return fields[0].startswith("x") and kit_cell(fields) == MIM and tuple(fields[1:3]) in FEEDS


def loop_ref(extracted):
    """oro_loop_ref text from an extracted oro_loop: only the feed capacitors' top plates move to vss."""
    out = []
    renamed = moved = 0
    for raw in extracted.splitlines():
        fields = raw.split(";")[0].split()
        lower = [field.lower() for field in fields]
        if lower[:2] == [".subckt", "oro_loop"]:
            fields[1] = "oro_loop_ref"
            renamed += 1
        elif lower[:2] == [".ends", "oro_loop"]:
            fields[1] = "oro_loop_ref"
        elif lower and is_feed(lower):
            fields[1] = "vss"
            moved += 1
        out.append(" ".join(fields))
    if renamed != 1 or moved != 2:
        raise ValueError(f"expected one oro_loop with two feed capacitors, found {renamed} and {moved}")
    return "\n".join(out) + "\n"


def loop_differences(cells):
    """Where oro_loop_ref is not oro_loop with its feed capacitors' top plates on vss."""
    if "oro_loop" not in cells or "oro_loop_ref" not in cells:
        return ["the netlist lacks oro_loop or oro_loop_ref"]
    loop_ports, loop = cells["oro_loop"]
    ref_ports, ref = cells["oro_loop_ref"]
    problems = []
    if loop_ports != ref_ports:
        problems.append(f"ports differ: {' '.join(loop_ports)} against {' '.join(ref_ports)}")
    if len(loop) != len(ref):
        problems.append(f"{len(loop)} devices in oro_loop against {len(ref)} in oro_loop_ref")
    feeds = 0
    for index, (mine, theirs) in enumerate(zip(loop, ref)):
        if mine == theirs:
            continue
        if is_feed(mine) and theirs == (mine[0], "vss") + mine[2:]:
            feeds += 1
            continue
        problems.append(f"device {index + 1}: '{' '.join(mine)}' against '{' '.join(theirs)}'")
    if feeds != 2:
        problems.append(f"{feeds} feed capacitors reconnected, not 2")
    return problems


def top_differences(tia_text, ref_text):
    """Where oro_tia_ref's instances are not oro_tia's in the same order with oro_loop_ref."""
    tia = subcircuits(tia_text).get("oro_tia")
    ref = subcircuits(ref_text).get("oro_tia_ref")
    if not tia or not ref:
        return ["oro_tia or oro_tia_ref missing"]
    renamed = [tuple("oro_loop_ref" if field == "oro_loop" else field for field in fields)
               for fields in tia[1]]
    if tia[0] != ref[0] or renamed != ref[1]:
        return ["oro_tia_ref's ports or instances are not oro_tia's, in order, with oro_loop_ref"]
    return []


def draw_vectors(cells, top, instance="xdut"):
    """ngspice vectors of each HBT's area and each MIM's scale under a top, in netlist order.

    These carry the mismatch draw, so two tops at one seed must give equal values, the feed
    capacitors' included: they are the same devices, connected differently.
    """
    vectors = []
    for fields in cells[top][1]:
        if not fields[0].startswith("x"):
            continue
        cell = kit_cell(fields)
        path = f"{instance}.{fields[0]}"
        if cell in cells:
            vectors += draw_vectors(cells, cell, path)
        elif cell == HBT:
            vectors.append(f"@q.{path}.qnpn13g2[area]")
        elif cell == MIM:
            vectors.append(f"@c.{path}.c1[scale]")
    return vectors


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes oro_loop_ref from an extracted oro_loop")
    parser.add_argument("extracted")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = loop_ref(Path(args.extracted).read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"oro_tia.tops: {args.extracted}: {error}")
    header = (f"* GENERATED FILE: written by `python3 -m oro_tia.tops` from {args.extracted}; do not edit.\n"
              "* The extracted oro_loop with only its two feed capacitors' top plates moved to vss.\n")
    Path(args.output).write_text(header + text)
    print(f"{args.output}: oro_loop_ref from {args.extracted}")


if __name__ == "__main__":
    main()
