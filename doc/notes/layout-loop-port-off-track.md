# oro_loop: ga and gb ports off their track

ga and gb are labelled on the F half's first collector track, where the risers from the S half land.

## What failed

After the feed caps moved from the row ends to the centre, LVS reported the ports ga and gb without their devices, and two unnamed nets holding the feed cap's top plate, the F diode and the feed resistor's upper end. The feed bench then read 0.61 with ga floating.

Cause: the pins had been placed 1 um outside the riser, on a stretch of track that only existed while it ran out to the feed caps at the row ends. Once the track ended at the riser, each pin was a separate piece of Metal3.

## Fix

The ga and gb pins are placed on the riser vias, which are the track's outer ends. LVS matches again, and the feed bench reads 0.734 to 0.745 over the corners on the extracted netlist.
