# The IM2 null after extraction

The null sits where the capacitance from in to tail balances what the tail carries to ground, and the trim adds to the latter. Extraction added to both sides, so we checked where the null and the trim's span landed on the extracted core, and moved the null back into the middle of the span.

## What moved

The schematic carried wire-load estimates. The drawn leaves put more on the tail than was estimated, and a little more from in to tail.

| Quantity at tt | Schematic with estimates | Extracted |
|---|---|---|
| Trim at code 0 (trim_cap bench) | 10.20 fF | 13.25 fF |
| Trim at code 31 | 18.58 fF | 22.87 fF |
| Tail wiring in oro_pair | 3 fF estimated | 4.0 fF |
| Tail wiring in oro_loop | none estimated | 2.4 fF |
| In-to-tail capacitance (pair_cap bench, 39 fF null capacitor) | 43.11 fF | 44.29 fF |

The trim's code 0 rose by 3.05 fF: the tail's own wiring in the array (4.35 fF, of which 2.0 fF to vss) and the bypassed nodes' wiring. The span grew too, from 8.38 to 9.62 fF at tt, because the wiring adds to each switched bit and bits 2 to 4 were resized to keep every step positive (layout-trim.md).

## Where the null went

Runs: `signoff sim signoff/oro_tia.toml im2 --corner tt` with the 39 fF null capacitor, then `signoff sim --out build/signoff/im2_c43 signoff/oro_tia.toml im2 --corner tt,ss_cold,ff_hot` with 43 fF, and `--out build/signoff/im2_ff ... --corner ff_hot` again after the second operating point was mended (two-tone-second-solution.md). The null is the im2 bench's straight-line estimate through codes 4, 16 and 28.

| Corner | Schematic, 39 fF (`make mechanisms`, mechanisms.md) | Extracted, 39 fF | Extracted, 43 fF |
|---|---|---|---|
| tt | code 17.1 | 15.46 fF, code 6.98 | 19.36 fF, code 19.16 |
| ss_cold | code 23.2 | not run | 22.42 fF, code 24.83 |
| ff_hot | code 0.9 | not run | 14.80 fF, code 6.90 |

With the schematic's 39 fF the null fell ten codes at tt. In trim capacitance it hardly moved (about 14.8 fF on the schematic, code 17.1 on its 0.27 fF steps above 10.20 fF, against 15.46 fF), because the extra tail wiring and the extra in-to-tail coupling nearly cancel. What moved is the trim's own floor, which rose by 3 fF under it. ff_hot's null, already at code 0.9 on the schematic, would have fallen below code 0.

## Fix

The null capacitor grew from a 5.05 um to a 5.3 um square (39 to 43 fF). The pair's in-to-tail capacitance rose by 3.96 fF at tt and the null by 3.90 fF of trim capacitance, about one for one. The nulls now lie at codes 19.2, 24.8 and 6.9, which leaves 6.9 codes below ff_hot's and 6.2 codes above ss_cold's.

| Corner | Trim span, extracted | LSB at mid |
|---|---|---|
| tt | 13.25 to 22.87 fF | 0.312 fF |
| ss_cold | 13.54 to 24.57 fF | 0.361 fF |
| ff_hot | 12.95 to 21.18 fF | 0.266 fF |

## All 32 codes at tt

The sweep part of `make mechanisms` ran on the extracted core at tt (commit ce0e5b5, finished 2026-12-24 01:25 UTC; mechanisms.md holds the whole record and doc/im2_vs_code.png its plot). oro_tia's beat falls from 85.0 nV at code 0 to 5.33 nV at code 19 and rises to 49.1 nV at code 31, so the best code of the sweep is the code that the im2 bench's three-point estimate chose. The reference's beat stays between 32.6 and 33.3 nV at codes 0, 8, 16, 24 and 31.

| Code | 0 | 8 | 16 | 17 | 18 | 19 | 20 | 21 | 24 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|
| oro_tia's beat (nV) | 85.0 | 48.1 | 14.5 | 9.91 | 7.93 | 5.33 | 7.25 | 8.83 | 18.3 | 49.1 |
| its phase (deg) | -8.1 | -10.8 | -27.0 | -33.0 | -57.5 | -80.5 | -119.6 | -146.1 | -166.7 | -177.8 |

## On the model

The real-number model (model.md) puts the best codes at 16, 23 and 4 at tt, ss_cold and ff_hot (run G of the README), about three codes below the estimates above. Those came from two-tone runs whose self-heating error is most of what they read near the null, so we take the model's. The span still holds every corner's null, with four codes to spare at ff_hot.
