# IM2 not 25 dB below the reference

Status: open, listed in signoff/pending (im2_trimmed), after four recorded attempts.

The specification asks for oro_tia's beat at least 25 dB below oro_tia_ref's after trim, at every corner. The second version reaches 15.3 dB at tt, 13.4 dB at ss_cold and 16.7 dB at ff_hot in run C of the README (im2 bench in `.ci/run` on commit e51e4dc); the mechanism sweep of all 32 codes at tt gives 14.1 dB at its best code (doc/notes/mechanisms.md). These IM2 figures come from a two-tone method that fails its own floor and square-law checks (doc/notes/two-tone-accuracy.md), so they rank the designs but do not settle the margin.

## Attempts

| # | Design | Run | Reference at tt | Floor in quadrature at tt | Best suppression at tt |
|---|---|---|---|---|---|
| 1 | First cut: loop through two PMOS cascodes and a 60 fF coupling divider, 3 fF trim | run A of the first cut (commit e430dc4) | 116.5 nV | no null within the trim | -7.3 dB |
| 2 | Loop on diode nodes (0.69 at 9 deg lag at 400 MHz), Q2's tones filtered, plain capacitor in place of the trim, 33.5 fF from `in` to `tail` | scratch two-tone runs at two capacitances either side of the null, netlists of commit 3fee707 | 24.7 nV | 6.7 nV | 11.3 dB (reference over floor) |
| 3 | As 2 with three times the lead caps (0.745 at 9 deg lag) | the same, commit 0536136 | 28.2 nV | 4.5 nV | 15.9 dB (reference over floor) |
| 4 | As 3 with the built trim array and a 39 fF null capacitor | im2 bench, commits b6ee783 and fa2c80e, and run C (commit e51e4dc, same netlists as fa2c80e) | 26.4 to 27.0 nV | 4.9 to 5.8 nV | 14.4 dB (code 19, first array), 16.3 dB and in run C 15.3 dB (code 17, widened array) |

Each attempt found the null of the in-phase part, and each was left with the part of the beat at right angles to what the trim moves. The trim's own step (3.2 nV a code at tt) adds to it only when the chosen code misses the null.

## Analysis

- The floor grows with the capacitance from `in` to `tail`: 3.4 nV with 20 fF and 6.7 nV with 33.5 fF in attempt 2's netlist. The tail's common-mode beat voltage is set by the pair's own IM2 current over its transconductance, whatever the loop gain, since the tail's current is fixed at the beat. Through the in-to-tail capacitance it drives a current into `in` at the beat, which is capacitive and so at right angles to the split's in-phase term, and it grows with the beat frequency. The mechanism run does not bear this out at 1 MHz: the floor is 5.8 nV at both 0.5 and 1 MHz and 10.3 nV at 2 MHz (doc/notes/mechanisms.md), so this coupling may set it at 2 MHz but not at the specification's beat.
- The null needs about 40 fF from `in` to `tail` because each half's loop gain at the tones depends on how its mirrors are loaded: S_a drives the signal output to `n1` and F_b the other one, so the two halves' (1 - L) differ, and the split is very sensitive to that. In an AC-only trial, dummy outputs that equalised the loading moved the balance by the equivalent of about 50 fF, but they needed a collector node of their own and were not built.
- The kit's self-heating adds to the floor: with selft=0 in a diagnostic copy, attempt 2's floor fell from 6.7 to 2.5 nV and the reference moved by about 30 nV; in the mechanism run on the built design it fell from 5.8 to 3.3 nV, the largest share of the attribution (a plain capacitor for the trim left 4.8 nV, Q1b's base held left 5.0 nV; doc/notes/mechanisms.md).
- 25 dB below a 27 nV reference is 1.5 nV. With the search one code off, that leaves the floor under about 1.1 nV, four to five times below what any attempt reached, and the method itself does not resolve a beat that small (its one-tone floor is 1 to 3 nV a bin).

What would have to change: equal loading of the two halves' mirrors (so that the null needs little in-to-tail capacitance), a lower dissipation in Q1 at the beat, and a two-tone method whose error with the kit's self-heating is under 0.5 nV.

## On the extracted core

The drawn core was not an attempt at this row, but it is the circuit the row is now judged on. In run D of the README (`.ci/run` on commit f390744, with the null capacitor at 43 fF for the drawn tail) the trim reached 15.7, 14.5 and 14.0 dB at tt, ss_cold and ff_hot, at codes 19, 25 and 7. The part in quadrature stayed at 5.0 to 5.4 nV against a reference of 30.7 to 32.6 nV, so the extraction changed neither the floor nor the reason for it.
