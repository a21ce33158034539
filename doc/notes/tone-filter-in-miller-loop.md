# Tone filter inside the Miller loop

The first tone filter was a series rppd from n1 to Q2's base with a cap_cmim from the base to vss, while the Miller branch still returned to n1. It cut Q2's beat, but the loop lost its gain margin long before the phase margin read low.

| Series R, base cap (Q2 at 165 uA) | Q2 beat at out, tt | Phase margin tt / ff_hot | Crossover tt | Gain margin tt |
|---|---|---|---|---|
| none (first cut) | 216 nV | 83.8 / 76.2 deg | 19.6 MHz | 39.1 dB |
| 1 kohm, 1 pF | 16.2 nV | 77.8 / 70.4 deg | 20.5 MHz | 11.5 dB |
| 2 kohm, 2 pF | 1.75 nV | 64.0 / 59.8 deg | 26.5 MHz | 2.9 dB |
| 3 kohm, 2 pF | 0.90 nV | -7.6 deg at tt | 58.4 MHz | unstable |

With 2 kohm and 2 pF the main loop gain was still 0.80 at -164 deg near 56 MHz. The zero resistor did not help there. At 790 ohm the margin rose to 68.6 deg but the crossover moved to 28.7 MHz, and at 1.48 kohm the margin fell to 26.7 deg.

Cause: the filter pole sits inside the Miller loop, whose unity-gain frequency is near 100 MHz. A pole low enough to cut the 400 MHz tones takes that local loop's phase, and the closed Miller loop peaks between 40 and 80 MHz, which lifts the main loop's gain there.

Fix: the Miller branch returns to Q2's base, behind the filter, and the filter became a ladder driven by n1's current sources (doc/notes/q2-tone-im2.md). Its lag then falls on the main loop at crossover, where the zero's lead can pay for it, and the gain margin stays at 15.8 dB or more at the three corners.

Runs: `signoff sim signoff/oro_tia.toml stb --corner tt --samples 0` and the same at ff_hot, on commit 5a26a3a with oro_stage2.sp changed only by the filter in the table. The beat figures come from the scratch estimate described in doc/notes/q2-tone-im2.md.
