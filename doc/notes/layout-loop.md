# oro_loop layout

The loop is drawn in layout/oro_loop.py and measures 262.8 by 132.1 um. Its MIMs set the size: the lead caps, the level-shift caps and the feed caps stand in two rows above and below the transistors, and the transistors with their emitter resistors take the middle.

## Matching

- The S mirrors share one transistor row and the F mirrors another. Left to right the S row is a dummy, sao2, sash, sad and sao1, then sbo1, sbd, sbsh and two dummies. The F row is two dummies, fad and fao, then fbo, fbd, fbo2 and a dummy. The A and B sides are mirror images about the centre line, and a dummy stands where a device has no partner (sao2 in S, fbo2 in F). Every dummy has all its terminals on vss.
- Each emitter resistor hangs directly under its device, with equal lengths for equal roles and a dummy strand under each dummy. The shunt resistors are five strands of 11.6 um, the F resistors one strand of 3.8 um, and the level shifts two strands of 8 um, all in series.
- The lead caps of each half stand in one row with their tops aligned. The two feed caps are identical single MIMs with their top plates on ga and gb, so oro_loop_ref can be made from the extraction by moving only those two plates. One empty cap place on each half keeps the A and B rows symmetric.
- A ptap ring runs round each transistor row, with a ptap strip along the shared vss rail.

The wiring from each emitter to its cap is symmetric between the A and B sides but not equal between devices of one role, because the emitters fan out to caps at different distances (esao1 carries 14.0 fF and esao2 18.9 fF). The lead caps are 0.9 to 1.5 pF, so this does not matter at the tones.

## Ports

The ports are labelled on Metal3 inside the block, where the level above will reach them, and vss on the Metal1 rail.

| Port | Place (um from the centre) |
|---|---|
| fa, fb | (-39, 14.5), (39, 13.5), above the S row |
| n1 | (-46, 7) |
| ga, gb | (-43, -38.9), (43, -38.9), below the F row |
| tail | (0, -39.9) |
| vss | (0, -20.6) |

## Results

`signoff run signoff/oro_loop.toml` gives zero DRC errors and an LVS match (44 devices and 7 ports; the shorted dummies are dropped). The extraction (`signoff extract signoff/oro_loop.toml oro_loop`) holds 336 fF of wiring.

| Net | Extracted | To vss | Estimate removed |
|---|---|---|---|
| sa, sb | 24.3, 23.5 fF | 15.9, 15.6 fF | 3 fF |
| ga, gb | 24.5, 24.3 fF | 11.8, 13.5 fF | 3 fF |
| fxa, fxb | 18.2, 18.2 fF | 12.7, 12.6 fF | 1 fF |
| n1 | 12.8 fF | 7.1 fF | 3 fF |
| fa, fb | 11.5, 11.6 fF | 5.2, 5.2 fF | none |
| tail | 2.4 fF | 1.4 fF | none |

The largest couplings are ga to n1 (2.9 fF, after the n1 riser was moved 3 um from the ga riser) and ga to fxa and gb to fxb (3.7 fF each). These loads cost the loop part of its gain at the tones, which the shunt lead caps now make up (loop-gain-extracted.md).

The block's own row, feed_gain, is the current gain from fa to tail at 400 MHz (bench/loop_feed.sp), bounded 10 % either side of the schematic's 0.79 at tt.

| Corner | Schematic, first cut | Extracted, first cut | Extracted, 8 um shunt lead caps |
|---|---|---|---|
| tt | 0.7905 | 0.7387 | 0.7784 |
| ss_cold | 0.7924 | 0.7451 | 0.7853 |
| ff_hot | 0.7912 | 0.7338 | 0.7746 |

The first cut had 10.7 um shunt lead caps. The last column is from `signoff sim signoff/oro_loop.toml loop_feed --corner tt,ss_cold,ff_hot`.
