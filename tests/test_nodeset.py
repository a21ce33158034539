import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("nodeset_guess", ROOT / "bench" / "nodeset_guess.py")
nodeset_guess = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(nodeset_guess)

LISTING = """vdd = 3.3
xdut.tail = 0.83
xdut.xtrim.gate2 = {gate2}
n.xdut.xr.nr1#i1 = 0.5
vsup#branch = -0.0015
"""


def listing(gate2=0.0):
    return nodeset_guess.nodes(LISTING.format(gate2=gate2))


def test_listing_keeps_only_node_voltages():
    assert listing() == {"vdd": 3.3, "xdut.tail": 0.83, "xdut.xtrim.gate2": 0.0}


def test_node_that_follows_a_bit_gets_an_expression():
    # code 0, then bits 0 to 4 alone; only bit 2 moves gate2
    listings = [listing(), listing(), listing(), listing(3.3), listing(), listing()]
    lines = nodeset_guess.guesses(listings)
    assert ".nodeset v(xdut.tail)=0.8300" in lines
    assert ".nodeset v(xdut.xtrim.gate2)={0.0000 + bit2*(3.3000)}" in lines


def test_empty_listing_fails():
    with pytest.raises(SystemExit):
        nodeset_guess.nodes("no node here\n")


def test_listings_naming_different_nodes_fail():
    other = dict(listing())
    other["extra"] = 1.0
    with pytest.raises(SystemExit):
        nodeset_guess.guesses([listing(), other])
