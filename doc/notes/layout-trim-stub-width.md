# TM1.a at bit 2's tail stub

A cut with the tail bus beside the row reached each top plate by a 1.64 um TopMetal1 stub that stopped at the far edge of the PCell's 1.26 um top plate. DRC reported TM1.a (least TopMetal1 width 1.64 um) at bit 2. Its 1.245 um MIM length is placed on the 5 nm grid, so the top plate stood 5 nm past the stub's end, and that sliver was narrower than the rule.

A stub must end at least a grid step past the top plate, or cover it whole. The cut was not kept for other reasons (layout-trim.md), so the stub was not redrawn.
