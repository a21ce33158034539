import re
import tomllib
from pathlib import Path

import pytest

from oro_tia import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "netlist"
PORTS = ("in", "out", "iref", "trim4", "trim3", "trim2", "trim1", "trim0", "vdd", "dvdd", "0")
KIT_DEVICES = {"npn13g2", "sg13_hv_pmos", "sg13_hv_nmos", "rsil", "rppd", "rhigh", "cap_cmim"}


@pytest.fixture(scope="module")
def cells():
    return netlist.read_subcircuits(ROOT / "spice")


# FLATTENING

def test_hbts_known_answer():
    cells = netlist.read_subcircuits(CASES)
    found = netlist.hbts(cells, "top", "xdut", ("p", "q", "0"))
    assert found == [netlist.Hbt("xdut.xleaf.xq", "p", "xdut.mid", "xdut.xleaf.e"),
                     netlist.Hbt("xdut.xbias.xq", "xdut.mid", "q", "xdut.xbias.e")]


def test_flatten_renames_inner_nets():
    cells = netlist.read_subcircuits(CASES)
    lines = netlist.flatten(cells, "top", ("p", "q", "0"))
    assert "xxleaf_xq p mid xleaf_e 0 npn13g2 Nx=1" in lines
    assert "cxbias_cest_e xbias_e 0 1f" in lines


def test_wrong_port_count_fails():
    cells = netlist.read_subcircuits(CASES)
    with pytest.raises(ValueError, match="ports"):
        netlist.hbts(cells, "top", "xdut", ("p", "q"))


def test_unterminated_subcircuit_fails(tmp_path):
    (tmp_path / "bad.sp").write_text(".subckt open a b\nxq a b b b npn13G2\n")
    with pytest.raises(ValueError, match="no .ends"):
        netlist.read_subcircuits(tmp_path)


# GENERATED PROBES

def test_vce_probes_are_current(cells):
    devices = netlist.hbts(cells, "oro_tia", ports=PORTS)
    assert (ROOT / "bench" / "hbt_vce.inc").read_text() == netlist.vce_lines(devices), \
        "bench/hbt_vce.inc is stale: run make probes"


# THE TWO TOPS

def test_reference_differs_only_in_its_loop(cells):
    tia = cells["oro_tia"].instances
    reference = cells["oro_tia_ref"].instances
    assert [(n, p) for n, p, _ in tia] == [(n, p) for n, p, _ in reference]
    differing = [(a[2], b[2]) for a, b in zip(tia, reference) if a[2] != b[2]]
    assert differing == [("oro_loop", "oro_loop_ref")]


def test_loop_reference_ties_only_the_feed_caps(cells):
    loop, reference = cells["oro_loop"], cells["oro_loop_ref"]
    assert loop.ports == reference.ports
    changed = [(a, b) for a, b in zip(loop.elements, reference.elements) if a != b]
    assert len(loop.elements) == len(reference.elements)
    assert [(a[0], a[1], b[1]) for a, b in changed] == [
        ("xcfxa", ("ga", "fxa"), ("vss", "fxa")),
        ("xcfxb", ("gb", "fxb"), ("vss", "fxb"))]


def test_stability_deck_wires_the_leaves_like_the_top(cells):
    deck = (ROOT / "bench" / "stb.sp").read_text().splitlines()
    wired = [line.split() for line in deck if re.match(r"^x\w+ .* oro_\w+$", line)]
    expected = netlist.wiring(cells, "oro_tia", {("xstage2", "out"): "out_drv",
                                                   ("xloop", "tail"): "tail_drv",
                                                   ("xbias", "tail"): "tail_drv"})
    assert [" ".join(fields) for fields in wired] == expected


# LEAF RULES

def test_no_multiplier_on_own_subcircuits(cells):
    own = set(cells)
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for line in path.read_text().splitlines():
            fields = line.split(";")[0].split()
            if fields and fields[0].lower().startswith("x"):
                cell = [f for f in fields[1:] if "=" not in f][-1].lower()
                if cell in own:
                    assert not any(f.lower().startswith("m=") for f in fields), f"{path.name}: {line}"


def test_every_mos_has_junction_geometry():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for line in path.read_text().splitlines():
            if re.search(r"\bsg13_hv_[np]mos\b", line):
                for key in ("as=", "ad=", "ps=", "pd="):
                    assert key in line, f"{path.name}: {key} missing in {line.strip()}"


def test_leaves_use_kit_devices_only(cells):
    for cell in cells.values():
        for name, _, child in cell.instances:
            assert child in KIT_DEVICES or child in cells, f"{cell.name}.{name}: {child}"


def drawn_cells():
    """Cells that the configurations simulate from a layout or from a netlist made from one."""
    config = tomllib.loads((ROOT / "signoff" / "include" / "drawn.toml").read_text())
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell or "netlist" in cell}


def test_inner_nets_carry_wire_estimates(cells):
    skipped = {"oro_tia", "oro_tia_ref"} | drawn_cells()
    for cell in cells.values():
        if cell.name in skipped:
            continue
        nets = {node for _, nodes, _ in cell.elements for node in nodes} - set(cell.ports) - {"vss", "0"}
        estimated = {nodes[0] for name, nodes, _ in cell.elements if name.startswith("cest_")}
        assert nets <= estimated, f"{cell.name}: no wire estimate on {sorted(nets - estimated)}"


def test_drawn_cells_carry_no_estimates(cells):
    # the extraction gives their wiring, and LVS refuses ideal capacitors
    for name in drawn_cells() & set(cells):
        estimates = [element for element, _, _ in cells[name].elements if element.startswith("cest_")]
        assert not estimates, f"{name} is drawn but keeps wire estimates {estimates[:3]}"


# GENERATED OPERATING-POINT GUESS

def _net_exists(cells, deck_nets, path, drawn=frozenset()):
    """True when a dotted ngspice node name is a net of the deck or of our own subcircuits.

    A name that reaches into a kit device (a resistor's or capacitor's own inner node) counts,
    since the kit's subcircuits are not ours to list, and so does a name inside a drawn cell,
    whose extraction names its devices and wire pieces.
    """
    parts = path.split(".")
    if len(parts) == 1:
        return path in deck_nets
    instance = parts[0]
    cell = deck_nets.get(instance)
    for part in parts[1:-1]:
        if cell not in cells or cell in drawn:
            return True
        children = {name: child for name, _, child in cells[cell].instances}
        if part not in children:
            return False
        cell = children[part]
    if cell not in cells or cell in drawn:
        return True
    sub = cells[cell]
    nets = {node for _, nodes, _ in sub.elements for node in nodes}
    return parts[-1] in nets and parts[-1] not in sub.ports


@pytest.mark.parametrize("deck_name, guess_name", [("stb.sp", "nodeset_stb.inc"), ("oplist_top.sp", "nodeset_top.inc")])
def test_generated_guess_names_only_existing_nets(cells, deck_name, guess_name):
    # ngspice only warns on a .nodeset of a missing node, so a stale guess would pass unseen.
    deck = (ROOT / "bench" / deck_name).read_text().splitlines()
    deck_nets = {}
    for line in deck:
        fields = line.split()
        if fields and re.match(r"^[xvicr]\w*$", fields[0].lower()):
            if re.match(r"^x\w+ .* oro_\w+$", line):
                deck_nets[fields[0].lower()] = fields[-1].lower()
                deck_nets.update({node.lower(): None for node in fields[1:-1]})
            else:
                deck_nets.update({node.lower(): None for node in fields[1:3]})
    for include in ("supplies.inc", "fixture.inc"):
        for line in (ROOT / "bench" / include).read_text().splitlines():
            fields = line.split()
            if fields and fields[0][0].lower() in "vicr":
                deck_nets.update({node.lower(): None for node in fields[1:3]})
    guess = (ROOT / "bench" / guess_name).read_text()
    names = re.findall(r"^\.nodeset v\(([^)]+)\)=", guess, re.M)
    assert len(names) > 100, "the guess lists too few nodes to be a full guess"
    drawn = drawn_cells()
    missing = [name for name in names if not _net_exists(cells, deck_nets, name, drawn)]
    assert not missing, f"bench/{guess_name} names nets the netlist lacks; run make nodeset: {missing[:5]}"


def test_stale_guess_is_caught(cells):
    deck_nets = {"in": None, "xloop": "oro_loop"}
    assert _net_exists(cells, deck_nets, "xloop.sa")
    assert not _net_exists(cells, deck_nets, "xloop.nosuchnet")
    assert not _net_exists(cells, deck_nets, "nosuchnet")
