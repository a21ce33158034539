from pathlib import Path

import pytest

from oro_tia import tops

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = Path(__file__).resolve().parent / "cases" / "netlist" / "extracted_loop.spice"


def spice(*names):
    return "".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names)


# REFERENCE LOOP

def test_schematic_tops_differ_only_in_the_feed():
    cells = tops.subcircuits(spice("oro_loop", "oro_loop_ref"))
    assert tops.loop_differences(cells) == []
    assert tops.top_differences(spice("oro_tia"), spice("oro_tia_ref")) == []


def test_reference_from_extraction_moves_only_the_feed_plates():
    text = EXTRACTED.read_text()
    ref = tops.loop_ref(text)
    assert "X1 vss fxa cap_cmim l=26u w=26u" in ref
    assert "X3 vss fxb cap_cmim l=26u w=26u" in ref
    assert "Cw0 ga fxa 1.2e-16" in ref
    assert tops.loop_differences(tops.subcircuits(text + ref)) == []


def test_reference_needs_both_feed_capacitors():
    with pytest.raises(ValueError, match="two feed"):
        tops.loop_ref(EXTRACTED.read_text().replace("X3 gb fxb", "X3 gb n1"))


# DIFFERENCES THAT MUST FAIL

@pytest.mark.parametrize("old, new", [
    ("Xfbo tail fxb efbo vss npn13g2 nx=1", "Xfbo tail fxb efbo vss npn13g2 nx=2"),
    ("X4 efao vss cap_cmim l=31.2u w=31.2u", "X4 efao vss cap_cmim l=31u w=31.2u"),
    ("Cw1 tail vss 2.5e-15", "Cw1 tail vss 2.6e-15"),
    ("X0 ga fxa vss rppd", "X0 ga tail vss rppd"),
])
def test_changed_shared_device_is_found(old, new):
    text = EXTRACTED.read_text()
    ref = tops.loop_ref(text).replace(old, new)
    assert len(tops.loop_differences(tops.subcircuits(text + ref))) == 1


def test_reordered_devices_are_found():
    text = EXTRACTED.read_text()
    lines = tops.loop_ref(text).splitlines()
    first, second = lines.index("X0 ga fxa vss rppd l=19u w=0.5u"), lines.index("X2 gb fxb vss rppd l=19u w=0.5u")
    lines[first], lines[second] = lines[second], lines[first]
    assert tops.loop_differences(tops.subcircuits(text + "\n".join(lines))) != []


def test_reordered_top_is_found():
    ref = spice("oro_tia_ref").replace("xpair in vcm fa fb tail vss oro_pair\n", "")
    ref = ref.replace(".ends oro_tia_ref", "xpair in vcm fa fb tail vss oro_pair\n.ends oro_tia_ref")
    assert tops.top_differences(spice("oro_tia"), ref) != []


# MISMATCH DRAWS

def test_draw_vectors_match_between_tops():
    text = "".join(path.read_text() for path in sorted((ROOT / "spice").glob("*.sp")))
    cells = tops.subcircuits(text)
    tia, ref = tops.draw_vectors(cells, "oro_tia"), tops.draw_vectors(cells, "oro_tia_ref")
    assert tia == ref
    assert "@q.xdut.xpair.xq1a.qnpn13g2[area]" in tia
    assert "@c.xdut.xloop.xcfxa.c1[scale]" in tia
    assert "@c.xdut.xtrim.xseries0.c1[scale]" in tia


def test_included_netlist_is_read(tmp_path):
    (tmp_path / "ref.spice").write_text(tops.loop_ref(EXTRACTED.read_text()))
    (tmp_path / "cells.spice").write_text('* cells\n.include "ref.spice"\n' + EXTRACTED.read_text())
    cells = tops.subcircuits(tops.read_netlist(tmp_path / "cells.spice"))
    assert tops.loop_differences(cells) == []
