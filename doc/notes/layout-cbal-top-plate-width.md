# Cbal top plate narrower than TopMetal1 allows

DRC reported TM1.a on Cbal and on the TopMetal1 bridge to it. The kit's cmim draws a 1.14 um device with a TopMetal1 plate of 1.26 um, below the 1.64 um minimum width, and the rule is not waived over MIM.

One TopMetal1 sheet of at least 1.64 um in each direction now covers Cbal and the bridge from Cnull. The sheet overlaps the Metal5 plate around Cbal, which adds a little in-to-tail capacitance.
