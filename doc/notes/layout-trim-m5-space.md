# M5.b beside bit 4's tail via stack

DRC reported M5.b (least Metal5 space 0.21 um) at bit 4's tail via stack when its series MIM was first drawn 2.105 um square. The bottom plate reaches 0.6 um past the MIM, so the wider MIM brought the plate's left edge to 0.20 um from the Metal5 around the stack's TopVia1.

Bit 4 keeps the 2.06 um width, which leaves 0.22 um to the stack, and takes its added area in length instead (2.06 by 2.235 um). The length runs along the cell, where the bottom plate has no neighbour but the bypass and switch wiring on lower metals.
