#!/usr/bin/env python3
"""Write a full operating-point guess (.nodeset for every node) from ngspice `print all` listings.

The hot mismatch samples of the stability bench and the two-tone decks at ff_hot send the first
Newton steps far enough that the HBT thermal nodes read NaN, and gmin and source stepping then
fail; a guess for every node from the nominal typical operating point converges them
(doc/notes/hot-mismatch-op.md).

    nodeset_guess.py OUTPUT SOURCE_DECK LISTING
        one listing: every node at its listed voltage (bench/nodeset_stb.inc from bench/oplist.sp)
    nodeset_guess.py OUTPUT SOURCE_DECK LISTING_CODE_0 LISTING_CODE_1 ... LISTING_CODE_16
        code 0 and each bit alone: a node that moves with a bit gets the guess
        {v0 + bit0*d0 + ... + bit4*d4}, in the bit parameters of bench/supplies.inc, so the guess
        follows the code that the deck sets (bench/nodeset_top.inc from bench/oplist_top.sp)
"""
import sys
from pathlib import Path

HEADER = """* GENERATED FILE: written by bench/nodeset_guess.py from {deck} (make nodeset); do not edit.
* Operating-point guess for every node of that deck's circuit, from the nominal typical
* operating point at 27 C. Regenerate after any change of the netlist's nodes.
"""
MOVES = 0.01  # V: a node that a bit moves by more than this gets a code-dependent guess


def nodes(listing):
    """Node voltages of an ngspice `print all` listing, without branch currents or device-internal nodes."""
    found = {}
    for line in listing.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if "#" in name or name.startswith("n."):
            continue
        found[name] = float(value)
    if not found:
        raise SystemExit("nodeset_guess: no node voltage in a listing")
    return found


def guesses(listings):
    """Guess text of each node; with one listing per bit, nodes that move with a bit get an expression."""
    base = listings[0]
    per_bit = listings[1:]
    for other in per_bit:
        if set(other) != set(base):
            raise SystemExit("nodeset_guess: the listings name different nodes")
    lines = []
    for name, value in base.items():
        steps = [(bit, other[name] - value) for bit, other in enumerate(per_bit)]
        steps = [(bit, step) for bit, step in steps if abs(step) > MOVES]
        if steps:
            terms = "".join(f" + bit{bit}*({step:.4f})" for bit, step in steps)
            lines.append(f".nodeset v({name})={{{value:.4f}{terms}}}")
        else:
            lines.append(f".nodeset v({name})={value:.4f}")
    return lines


def main():
    if len(sys.argv) not in (4, 9):
        raise SystemExit("usage: nodeset_guess.py OUTPUT SOURCE_DECK LISTING [5 more listings, one per bit]")
    out, deck = Path(sys.argv[1]), sys.argv[2]
    listings = [nodes(Path(path).read_text()) for path in sys.argv[3:]]
    lines = guesses(listings)
    out.write_text(HEADER.format(deck=deck) + "\n".join(lines) + "\n")
    moving = sum("bit" in line for line in lines)
    print(f"nodeset_guess: {len(lines)} nodes written to {out}, {moving} of them following the code")


if __name__ == "__main__":
    main()
