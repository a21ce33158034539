# oro_pair layout

The pair is drawn in layout/oro_pair.py and measures 26.8 by 30.5 um (817.4 um2). From top to bottom it holds a row of four npn13G2, the six emitter resistor segments, and the two balance capacitors.

## Matching

- Q1a and Q1b sit side by side in the same orientation with a dummy npn13G2 at each end of the row, whose collector, base and emitter are tied to vss. They are a mirror-symmetric pair with dummies, not a common centroid. With one emitter a half, a two-dimensional centroid would need each half split into two devices, which would change the circuit.
- Each 18.5 um rsil is drawn as two 9.25 um segments in series, in the order A B B A with a dummy segment at each end tied to vss. LVS merges the segments back into one 18.5 um resistor on each side.
- in and vcm leave their bases on the outboard side and run down on Metal3 to pins at the bottom edge, mirror images of each other over the full height. fa and fb rise on Metal2 to pins at the top edge.
- The emitter wiring is not mirrored. ea drops straight onto A1, while eb jogs 2.2 um to B2, and the tail bus passes over eb's via. This costs about 0.15 fF of eb to tail across a 260 ohm resistor and nothing that matters at 400 MHz.
- Cnull and Cbal share one Metal5 bottom plate (tail). One TopMetal1 sheet joins their top plates and reaches in through a Metal3 to TopMetal1 stack beside Cnull.
- ptap1 taps on vss run along a Metal1 rail above the transistors and another below the resistors, joined by Metal1 down both sides.

## Ports

| Port | Layer | Edge |
|---|---|---|
| fa, fb | Metal2 | top |
| vss | Metal1 | top rail, left end |
| in, vcm | Metal3 | bottom |
| tail | Metal5 | bottom, on the capacitor plate |

## Results

`signoff run signoff/oro_pair.toml` gives zero DRC errors and an LVS match (6 devices, 6 ports), and meets the in_tail_cap row. Extracted wiring capacitance per net (`signoff extract`), against the wire-load estimates taken out of spice/oro_pair.sp:

| Net | Extracted | Of which to tail | Estimate |
|---|---|---|---|
| in | 4.36 fF | 1.09 fF | 4 fF |
| vcm | 2.27 fF | 0.20 fF | none |
| tail | 4.00 fF | | 3 fF |
| fa | 0.83 fF | | 2 fF |
| fb | 0.83 fF | | 2 fF |
| ea | 1.15 fF | 0.02 fF | 0.5 fF |
| eb | 1.43 fF | 0.18 fF | 0.5 fF |

In-to-tail capacitance at 400 MHz (bench/pair_cap.sp, bounds 38 to 58 fF), first with the 5.05 um null capacitor of the schematic design and then with the 5.3 um one that re-centres the null for the drawn core (`signoff sim signoff/oro_pair.toml pair_cap --corner tt,ss_cold,ff_hot`):

| Corner | Extracted, 5.05 um | Schematic, 5.05 um | Extracted, 5.3 um |
|---|---|---|---|
| tt | 44.29 fF | 43.11 fF | 48.25 fF |
| ss_cold | 49.49 fF | 48.21 fF | 53.84 fF |
| ff_hot | 39.78 fF | 38.65 fF | 43.36 fF |

The capacitors rise by about 10 % at cap wcs, and Q1a's base-emitter path through its emitter resistor adds 1.3 to 3.0 fF to the capacitors' 41 fF (found with Q1a taken out of a diagnostic copy of the extracted netlist). The bounds are 20 % either side of the 48 fF at tt, because the trim's MIMs follow the same corner. The layout adds 1.2 fF at tt, of which 1.09 fF is extracted coupling from in to tail. in and tail meet only at the capacitors, so this is the TopMetal1 plates, the sheet over Cbal and the in stack beside the shared Metal5 plate.
