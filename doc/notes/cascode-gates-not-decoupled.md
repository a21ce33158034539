# Compensation loop peaked above unity

Status: superseded. Since commit 5a26a3a no PMOS cascode sits in the compensation loop's path; the cascodes only isolate the sources that feed the diode nodes.

The first closed loop showed a compensation loop gain of 1.06 at 112 MHz on the stb bench, so the positive-feedback loop was close to oscillation, while at 400 MHz its gain was only 0.12.

Cause: the fold and re-fold cascode gates (vcf, vcr) were fed only by their bias resistors. At the tones the gates followed the sources through the gate-source capacitance, so the fold node `fa` showed about 20 kOhm near 100 MHz and resonated with the fold source's drain capacitance.

Fix: 2 pF cap_cmim on vcf and vcr and 1 pF on vbn. The peak fell to 0.71 and the gain at 400 MHz rose to 0.43. The slip is kept as the planted fault `no_cascode_gate_decoupling`, which the stb bench's loop_gain_peak row catches.

Runs: the stb bench at tt with `signoff sim`, 2026-12-22, before the fix; the figures after it are from run A (README).
