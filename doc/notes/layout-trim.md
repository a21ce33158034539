# oro_trim layout

The five bits are drawn as cells in one row, in bit order, at a pitch of 4.2 um. Each bit cell holds its series MIM at the same place, the bypass under the left edge of the MIM's bottom plate and the switch below it, with a substrate tap on the cell's vss rail. A dummy MIM with both plates on vss closes each end of the row, drawn at bit 0's size on one side and bit 4's on the other, so every active MIM has a neighbour at the same pitch. The tail is a TopMetal1 bus that runs over the five top plates and reaches the three bypass drains through via stacks placed in the gaps between bottom plates. Every series MIM sees the same bus width and the same length of bus, so the tail wiring of the five bits is equal apart from the plate sizes.

The bit weights are set by the MIM sizes and by the bypass, not by counts of equal unit capacitors. An off bit leaves only its junctions on the tail, and a unit array fine enough for the LSB would leave more on the tail at code 0 than the design can afford (trim-span.md). The MIMs are therefore drawn at their schematic sizes, and the sizes of bits 2 to 4 were set again for the drawn parasitics (see Bit weights below). The one exception is bit 0, whose 1.14 um square misses MIM.f by 0.0004 um2 and is drawn 1.14 by 1.145 um (layout-mim-area.md).

| Series MIM | Size | MIM | Step at tt, extracted |
|---|---|---|---|
| xseries0 | 1.14 by 1.145 um | 2.1 fF | 0.31 fF |
| xseries1 | 1.3 by 1.3 um | 2.7 fF | 0.65 fF |
| xseries2 | 1.17 by 1.17 um | 2.2 fF | 1.32 fF |
| xseries3 | 1.5 by 1.495 um | 3.6 fF | 2.61 fF |
| xseries4 | 2.06 by 2.235 um | 7.2 fF | 5.12 fF |

Bit 4 is longer than it is wide, because a wider bottom plate comes within M5.b of bit 4's own tail via stack (layout-trim-m5-space.md).

The three level shifters are identical, side by side in a row below the bits, each with its own NWell, ntap and substrate taps. Each shifter's 5 um decoupling MIM sits over its latch. Their gate and gateb outputs reach the bits on one Metal3 track each.

The rhigh holds of bits 0 and 1 are folded by the PCell's own bends and run under the whole bit row. The model adds each bend to leff, so the stripe length is chosen for the schematic's leff, and Magic's length then stays within the 1 % that LVS allows.

| Hold | Schematic | Drawn | Model leff | Magic l |
|---|---|---|---|---|
| xhold0 | l=265u, b=0 | l=43.5u, b=5 | 264.4 um | about 266.9 um |
| xhold1 | l=174u, b=3 | l=42.9u, b=3 | 173.6 um | about 175.1 um |

The block is 47.7 by 31.2 um (1488.7 um2). The wire-load estimates were removed from spice/oro_trim.sp, because the extraction now gives the wiring.

## Extracted capacitance

Runs: `signoff extract signoff/oro_trim.toml oro_trim`, totals summed over build/extracted/oro_trim.spice.

| Net | Total | To vss | Old estimate |
|---|---|---|---|
| tail | 4.35 fF | 2.00 fF | none |
| x0 | 3.24 fF | 2.13 fF | 0.3 fF |
| x1 | 3.17 fF | 1.70 fF | 0.3 fF |
| x2 | 1.32 fF | 0.41 fF | 0.4 fF |
| x3 | 1.47 fF | 0.46 fF | 0.4 fF |
| x4 | 1.62 fF | 0.79 fF | 0.4 fF |
| gate2, gate3, gate4 | 4.8, 6.1, 7.1 fF | 1.6 to 1.8 fF | 0.5 fF |
| gateb2, gateb3, gateb4 | 6.9, 8.3, 8.4 fF | 3.0 to 3.6 fF | 0.5 fF |

The tail couples 0.20, 0.38, 0.57, 0.61 and 0.49 fF to x0 to x4. Part of it is the bus's edges over the bottom plates' 0.6 um margin, which TopMetal1's 1.64 um minimum width cannot avoid over a 1.14 to 2.06 um MIM. The rest is the tail via stack in each gap between plates, which faces its own bit's bottom plate stack on one side and the next lower bit's plate on the other, so bit 0 has none and bit 1 has the one of bit 2. x0 and x1 carry the hold's terminal wiring and the 0.76 fF between them. Neighbouring bypassed plates couple 0.06 fF (x2 to x3) and 0.10 fF (x3 to x4).

## Bit weights

The bypassed bits are not simply their MIMs less a fixed off capacitance. When on, a bit adds its MIM and its tail-to-plate coupling. When off, the bypass shorts both and leaves the bit's own node on the tail. The coupling is metal, so it does not follow the MIM corner, and it adds 0.5 to 0.6 fF to bits 2 to 4. The first cut drew the schematic's sizes and read weights of 0.31, 0.65, 1.59, 2.81 and 4.56 fF at tt, so bit 4 fell 0.8 fF short of the four bits below it.

We set bit 2 near its least MIM and bit 3 smaller, and made bit 4 longer, so that each bit exceeds the bits below it by about 0.25 fF at tt. The coupling between neighbouring plates costs part of that margin. When bit 3 turns on with bit 4 on, the x3 to x4 capacitance moves from the tail's load to nothing, and when bit 4 is off it moves from nothing to the tail's load, so the step from code 23 to 24 is 0.19 fF smaller than the one from code 7 to 8. Bit 2 against bit 3 shows the same effect at codes 11 to 12 and 27 to 28. These steps are now the least ones, and the step from code 15 to 16 is 0.41 to 0.43 fF. The span at ff_hot sets the lower bound on the sizes, because lsb_ff near 0.30 fF at tt would leave ff_hot under 8 fF.

## Bench figures

Runs: `signoff sim signoff/oro_trim.toml trim_cap --corner tt,ss_cold,ff_hot`, with `--schematic` for the schematic rows. The schematic carries no wiring, so its least step is bit 0's own step and its step from code 15 to 16 is 0.9 fF.

| Netlist | Corner | c0_ff | c31_ff | span_ff | lsb_ff | min_step_ff |
|---|---|---|---|---|---|---|
| Extracted | tt | 13.25 | 22.87 | 9.62 | 0.310 | 0.197 |
| Extracted | ss_cold | 13.54 | 24.57 | 11.02 | 0.356 | 0.185 |
| Extracted | ff_hot | 12.95 | 21.18 | 8.23 | 0.265 | 0.178 |
| Schematic | tt | 8.98 | 18.70 | 9.71 | 0.313 | 0.267 |
| Schematic | ss_cold | 9.28 | 20.39 | 11.12 | 0.359 | 0.313 |
| Schematic | ff_hot | 8.69 | 17.01 | 8.32 | 0.268 | 0.223 |

The row trim_monotonic is met at every corner on the extracted layout, with the least step at code 23 to 24 at tt and ss_cold and at code 11 to 12 at ff_hot. The extracted weights at tt are 0.31, 0.65, 1.32, 2.61 and 5.12 fF, against 0.27, 0.54, 1.22, 2.36 and 5.33 fF on the schematic. Code 0 is 4.3 fF above the schematic's at tt, 2.0 fF of it from the tail's own wiring and most of the rest from the bypassed nodes. It is well above the 10.4 fF that the amplifier's null at ff_hot needs, so the null must be centred again on the extracted trim.

## Cuts that were tried

Figures are from the extracted layout. The first two rows are the earlier cuts. Every later cut matched in LVS, and two of them failed DRC as marked (layout-trim-stub-width.md, layout-trim-m5-space.md).

| Cut | Bits 2, 3, 4 | c0_ff at tt | min_step_ff at tt, ss_cold, ff_hot | span_ff at ff_hot |
|---|---|---|---|---|
| 4.5 um pitch, holds at the bottom | 1.24 by 1.245, 1.54 by 1.535, 2.06 by 2.05 um | 15.3 | -0.11 at ff_hot, others not recorded | not recorded |
| 4.2 um pitch, bus over the plates | same | 13.23 | -0.60, -0.69, -0.51 | 8.14 |
| Bus beside the row, a stub to each plate, tail stacks under the bus (fails TM1.a) | same | 14.50 | -0.10, -0.19, -0.01 | 7.23 |
| Bus over the plates, first new sizes (fails M5.b) | 1.14 by 1.145, 1.455 by 1.455, 2.105 by 2.105 um | 13.24 | 0.10, 0.08, 0.09 | 7.74 |
| Bus over the plates, final sizes | 1.17 by 1.17, 1.5 by 1.495, 2.06 by 2.235 um | 13.25 | 0.20, 0.19, 0.18 | 8.23 |
| Final sizes, gateb wire led out from under the plates | same | 13.19 | 0.20, 0.19, 0.20 | 8.29 |

- Moving the tail bus off the plates lowered the tail-to-plate coupling of bits 1 to 4 to 0.27 to 0.30 fF, but raised the tail's capacitance to vss from 2.00 to 3.27 fF, and code 0 with it. Over the plates the bus's edges face the bottom plates, which the bypass shorts at code 0. Beside the row they face the substrate, and Magic's fringe of TopMetal1 to substrate is 37 aF per um of edge. The stub also cannot be narrower than 1.64 um, so it still crosses the bottom plate's margin. The bus was put back over the plates.
- Leading each gateb wire down beside the plate before it turns, instead of under the plate, moved only 0.03 fF per bit off x to gateb, so most of that coupling lies elsewhere, likely at the bypass's gate contact beside the x wiring, which was not traced. The 0.06 fF it saved at code 0 did not justify the extra jog, so it was not kept.

## Open

- The tail's 2.0 fF to vss and the bypassed nodes' 0.4 to 0.8 fF each are now most of what code 0 carries above the schematic. A smaller code 0 needs a different row, for example plates closer together so that less of the bus faces the substrate, which was not tried.
- The shifting and noise figures of the bench were not reviewed against the schematic.
