# Loop gain at the tones after extraction

## Failure

With the drawn pair, loop and trim extracted, the compensation loop's gain at 400 MHz fell to 0.698 at tt (`signoff sim signoff/oro_tia.toml stb --corner tt`), under the 0.7 that the loop_gain_at_tones row asks. The schematic with its wire-load estimates gave 0.744 in run C of the README. The peak (0.847) and the hot mismatch peak (0.868) did not move.

## Cause

The drawn loop puts about 24 fF on sa and sb, 24 fF on ga and gb, 18 fF on fxa and fxb and 12 fF on fa and fb, against the 1 to 3 fF that the schematic estimated. About half of it on sa and fxa is the Metal5 bottom plate of the level-shift and feed MIMs, which the schematic puts on those nets. Each of these pairs of nets costs 0.01 to 0.02 of the loop block's current gain at 400 MHz (loop_feed bench, 0.739 extracted against 0.790 on the schematic), so the gain rolls off earlier while the low-frequency gain, which sets the peak, stays.

## Attempts

- The shunt emitter resistors lengthened from 58 to 66 um (less shunt current, so a higher mirror ratio): 0.705 at 400 MHz, but the peak rose to 0.864 and the hot mismatch peak to 0.898, against at most 0.9. The ratio lifts the whole loop, so it buys the tones nothing over the peak.
- The shunt lead caps (xcsash, xcsbsh) shrunk from 10.7 um to 6 um squares: 0.770 at 400 MHz with the peak unchanged at 0.847 and the hot mismatch peak at 0.873. A smaller lead cap leaves the shunt's emitter impedance higher at the tones, so the shunt takes a smaller share of the tone current while its DC share is unchanged.

## Fix

The shunt lead caps are 8 um squares. The loop then gives 0.736 at 400 MHz at 14.0 deg of lag, with the peak at 0.847 and the hot mismatch peak at 0.868 (same command, on the extracted leaves).
