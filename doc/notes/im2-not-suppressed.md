# IM2 above the reference

Status: open, listed in signoff/pending (im2_trimmed).

oro_tia's IM2 at the beat is above the reference's instead of 25 dB below it. Run A (README) gives -7.3 dB at tt, +0.3 dB at ss_cold and -9.1 dB at ff_hot after the bisection's code.

Cause: the compensation loop is slow at the tones. Its return ratio at 400 MHz is 0.43 with 80 deg of lag, so the loop gain is about 0.75 at -58 deg and the tone split between Q1a and Q1b stays set by gm. The lagging feed also unbalances the split further, and the 3 fF trim moves IM2 by less than the two-tone runs scatter from code to code. The second stage adds IM2 that no tail trim can reach. doc/notes/mechanisms.md has the runs.

Attempts so far:

1. First cut as drawn up in the plan (run A): -7.3 dB at tt.
2. Lead caps across every S and F emitter resistor and bypass caps across the fold and re-fold cascodes, on a copy of the netlists: the loop's lag at 400 MHz fell from 80 to 8 deg and its return ratio rose from 0.43 to 0.52, but |L| stayed near 0.69. Only the stb bench was run on this variant, not the two-tone bench, and it was not kept (about 24 pF of cap_cmim).

Fix: not found yet. doc/notes/mechanisms.md lists what would have to change: a loop without PMOS in its path, or a trim of a real quantity, a quieter second stage, and a two-tone method that resolves a few nV.
