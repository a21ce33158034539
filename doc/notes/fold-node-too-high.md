# Fold node above the HBT limit

Status: superseded. Since commit 5a26a3a the fold node is set by the S diode and the level shift, not by a cascode gate.

With the fold cascode gate at 1.19 V and the cascode's body tied to vdd, the fold node `fa` sat at 2.36 V. Q1a then saw 1.52 V collector-emitter, above the 1.5 V limit.

Cause: the fold cascode's threshold rose by the body effect (source 1 V below its well), and the gate bias was sized for a thinner device.

Fix: the fold and re-fold cascodes have their bulk at their source, and the fold gate bias is 75 kOhm at 10 uA. `fa` now sits at 1.99 V at tt, so Q1 sees about 1.2 V.

Runs: operating points at tt with `signoff sim` on a scratch bench, 2026-12-22. The 1.99 V is from the DC table of the im2 bench in run A (README).
