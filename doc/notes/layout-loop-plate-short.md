# oro_loop: lead-cap ground strip on the end caps' plates

The lead caps of each row have their bottom plates on vss, joined by a Metal5 strip along the row's top edge. The level-shift caps (xclsa, xclsb) and the feed caps (xcfxa, xcfxb) sit in the same rows, but their bottom plates are sa, sb, fxa and fxb.

## What failed

The first cut gave four M5.a errors (Metal5 narrower than 0.2 um) at the inner top corners of the end caps, and LVS found sa, sb, fxa and fxb merged into vss (19 nets in the layout against 23 in the schematic).

Cause: the strip was drawn with the path step, whose square ends reach half a width past the end points. With a 2 um strip that put its ends exactly on the end caps' plates, which shorted the four nets to vss and left slivers where the strip met the plate corners.

## Fix

The strip is drawn as a box that stops 1 um short of the end cap's plate. Later the end caps moved to the centre of each row, and the strip now runs from 1 um outside the end cap to the outer lead cap on each side. DRC is clean and LVS matches 44 devices and 7 ports.
