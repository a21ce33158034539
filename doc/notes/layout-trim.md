# oro_trim layout

The five bits are drawn as cells in one row, in bit order, at a pitch of 4.2 um. Each bit cell holds its series MIM at the same place, the bypass under the left edge of the MIM's bottom plate and the switch below it, with a substrate tap on the cell's vss rail. A dummy MIM with both plates on vss closes each end of the row (1.14 um at bit 0's side, 2.06 um at bit 4's side), so every active MIM has a neighbour at the same pitch. The tail is a TopMetal1 bus that runs over the five top plates and reaches the three bypass drains through via stacks placed in the gaps between bottom plates. Every series MIM sees the same bus width and the same length of bus, so the tail wiring of the five bits is equal apart from the plate sizes.

The bit weights are set by the MIM sizes and by the bypass, not by counts of equal unit capacitors. An off bit leaves only its junctions on the tail, and a unit array fine enough for the LSB would leave more on the tail at code 0 than the design can afford (trim-span.md). The MIMs are therefore drawn at their schematic sizes. The one exception is bit 0, whose 1.14 um square misses MIM.f by 0.0004 um2 and is drawn 1.14 by 1.145 um (layout-mim-area.md).

The three level shifters are identical, side by side in a row below the bits, each with its own NWell, ntap and substrate taps. Each shifter's 5 um decoupling MIM sits over its latch. Their gate and gateb outputs reach the bits on one Metal3 track each.

The rhigh holds of bits 0 and 1 are folded by the PCell's own bends and run under the whole bit row. The model adds each bend to leff, so the stripe length is chosen for the schematic's leff, and Magic's length then stays within the 1 % that LVS allows.

| Hold | Schematic | Drawn | Model leff | Magic l |
|---|---|---|---|---|
| xhold0 | l=265u, b=0 | l=43.5u, b=5 | 264.4 um | about 266.9 um |
| xhold1 | l=174u, b=3 | l=42.9u, b=3 | 173.6 um | about 175.1 um |

The block is 47.7 by 31.1 um. The wire-load estimates were removed from spice/oro_trim.sp, because the extraction now gives the wiring.

## Extracted capacitance

Runs: `signoff extract signoff/oro_trim.toml oro_trim`, totals summed over build/extracted/oro_trim.spice.

| Net | Total | To vss | Old estimate |
|---|---|---|---|
| tail | 4.36 fF | 2.00 fF | none |
| x0 | 3.24 fF | 2.13 fF | 0.3 fF |
| x1 | 3.17 fF | 1.70 fF | 0.3 fF |
| x2 | 1.34 fF | 0.42 fF | 0.4 fF |
| x3 | 1.48 fF | 0.47 fF | 0.4 fF |
| x4 | 1.60 fF | 0.76 fF | 0.4 fF |
| gate2, gate3, gate4 | 4.8, 6.1, 7.1 fF | 1.6 to 1.8 fF | 0.5 fF |
| gateb2, gateb3, gateb4 | 6.9, 8.3, 8.4 fF | 3.0 to 3.6 fF | 0.5 fF |

The tail couples 0.20, 0.38, 0.57, 0.61 and 0.49 fF to x0 to x4. Most of it is the bus's edges over the bottom plates' 0.6 um margin, which TopMetal1's 1.64 um minimum width cannot avoid over a 1.14 to 1.54 um MIM, and the rest is the tail via stack next to each bypassed plate. x0 and x1 carry the hold's terminal wiring and the 0.76 fF between them.

## Bench figures

Runs: `signoff sim signoff/oro_trim.toml trim_cap --corner tt,ss_cold,ff_hot`, with `--schematic` for the schematic columns. The schematic was run as committed before this change (with its estimates) and again without them.

| Netlist | Corner | c0_ff | c31_ff | span_ff | lsb_ff | min_step_ff |
|---|---|---|---|---|---|---|
| Schematic with estimates | tt | 10.20 | 18.58 | 8.38 | 0.270 | 0.262 |
| Schematic with estimates | ss_cold | 10.49 | 20.26 | 9.76 | 0.315 | 0.215 |
| Schematic with estimates | ff_hot | 9.90 | 16.90 | 6.99 | 0.226 | 0.196 |
| Schematic without estimates | tt | 8.98 | 18.58 | 9.59 | 0.309 | -0.110 |
| Schematic without estimates | ss_cold | 9.28 | 20.26 | 10.98 | 0.354 | -0.203 |
| Schematic without estimates | ff_hot | 8.69 | 16.90 | 8.21 | 0.265 | -0.023 |
| Extracted | tt | 13.23 | 22.76 | 9.53 | 0.307 | -0.599 |
| Extracted | ss_cold | 13.53 | 24.44 | 10.91 | 0.352 | -0.692 |
| Extracted | ff_hot | 12.93 | 21.08 | 8.14 | 0.263 | -0.512 |

The row is trim_monotonic, chosen because the schematic as committed held it at every corner. It is not met on the extracted layout. The least step is the one from code 15 to code 16 at every corner. At tt the extracted bit weights are 0.31, 0.65, 1.59, 2.81 and 4.56 fF against 0.26, 0.52, 1.10, 2.15 and 4.34 fF on the schematic. The tail-to-plate coupling adds to every switched bit, and bits 2 and 3 gain the most relative to their size, so bit 4 ends 0.8 fF short of the four bits below it. Code 0 also rises by 3.0 fF, 2.0 fF of it from the tail's own wiring and the rest from the bypassed nodes, so code 0 at tt is well above the 10.4 fF that the amplifier's null at ff_hot needs.

## Open

- A first cut at a 4.5 um pitch, with the switches and bypasses further below the MIMs and the holds at the bottom, read 15.3 fF at code 0 and a least step of -0.11 fF at ff_hot. The present cut shortened the bottom plate wiring and moved the holds up, which lowered code 0 by 2 fF but raised the tail-to-plate coupling of bits 2 and 3.
- The weights must be set again for the drawn parasitics (for example a larger bit 4 or smaller bits 2 and 3), or the tail bus must move off the bottom plates, for instance onto stubs from a bus beside the row, with the tail via stacks moved away from the plates. Neither was tried.
- The shifting and noise figures of the bench were not reviewed against the schematic.
