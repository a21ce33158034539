# Decoupling MIMs with a floating bottom plate

The first LVS run found three nets more in the layout than in the schematic. Each was the Metal5 bottom plate of a shifter's 5 um decoupling MIM, which should be on vss. The plate lay over the latch and had no path down.

A Metal5 tab now takes each plate to a via stack on the shifter's vss rail. LVS then matched 30 devices and 9 ports.
