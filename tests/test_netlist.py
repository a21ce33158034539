import re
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


def test_inner_nets_carry_wire_estimates(cells):
    tops = {"oro_tia", "oro_tia_ref"}
    for cell in cells.values():
        if cell.name in tops:
            continue
        nets = {node for _, nodes, _ in cell.elements for node in nodes} - set(cell.ports) - {"vss", "0"}
        estimated = {nodes[0] for name, nodes, _ in cell.elements if name.startswith("cest_")}
        assert nets <= estimated, f"{cell.name}: no wire estimate on {sorted(nets - estimated)}"
