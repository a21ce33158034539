# Two-tone accuracy

The IM2 figures rest on a 1 MHz beat of 10 to 300 nV at `out`, which sits at 1.65 V, so the transient must hold about one part in 10^8 over 3 us. The bench (bench/twotone.py) now uses gear integration of order 2 at a fixed 12.5 ps step, reltol 1e-8, vntol 1e-9, trtol 1e4 and itl4 50, and python/oro_tia/im2.py fits an offset, a linear drift, both tones and the beat with five of its harmonics to the last 2 us, sample by sample and without interpolation. A run takes about 180 s of CPU on the netlists with a plain capacitor for the trim.

The method is not settled. At tt on the reference the one-tone floor is 31 dB below the reference's beat (35 dB is asked for) and the square law reads 10.8 dB (12.04 ± 0.5 dB is asked for), both from the im2 bench (`signoff sim signoff/oro_tia.toml im2 --corner tt` on commit 0536136). Both are rows of signoff/oro_tia.toml and stand in signoff/pending. No IM2 figure in this project counts as settled until they pass.

## What was tried

Runs on the reference at code 16, tt, unless a row says otherwise. "Scratch" runs used decks built like the bench's, outside the project, on the netlists named.

| Setting | Netlists | Full tones | Half tones | One tone | CPU a run | Finding |
|---|---|---|---|---|---|---|
| trap, fixed 6.234 ps, reltol 1e-6, vntol 1e-10, abstol 1e-15 | 4382059 (first cut) | 144.5 nV, -142 deg | 97.0 nV, -23 deg | 6.0 nV | 1422 s | 19,000 cut steps in the window, square law 3.5 dB |
| same with reltol 1e-9, trtol 1e4 | 4382059 | 138.7 nV, -144 deg | 98.7 nV, -20 deg | 7.2 nV | 1523 s | no better |
| trap, 25 ps, reltol 1e-6, vntol 1e-10, abstol 1e-15, trtol 1e4, itl4 50 | 5a26a3a, plain 10 fF trim | 113.4 nV | 43.0 nV | 13.9 nV | 300 s | 10,000 cut steps in 2 us |
| no tones, same setting, 0.5 us | 5a26a3a, plain trim | | | | | 1991 cut steps: vntol 1e-10 is the cause; default vntol and abstol cut none and run five times faster |
| trap, 25 ps, reltol 1e-7 | 5a26a3a, plain trim | 142.8 nV, -103.5 deg | 35.0 nV, -85.7 deg | 1.98 nV | 80 s | fixed step held, phase off by 18 deg at half tones |
| trap, 25 ps, reltol 1e-9, vntol 1e-9 | 5a26a3a, plain trim | 143.1 nV, -102.9 deg | 34.5 nV, -80.5 deg | 1.56 nV | 100 s | same as 1e-8: not a tolerance effect; 19.8 nV at 2 MHz in the half-tone run |
| gear 2, 25 ps, reltol 1e-8, vntol 1e-9 | 5a26a3a, plain trim | 141.2 nV, -107 deg | 35.6 nV, -91 deg | | 83 s | quarter tones 13.3 nV at -45 deg with 16 nV at 2 MHz |
| gear 2, 25 ps, kit self-heating off (diagnostic) | 5a26a3a, plain trim | 141.9 nV, -110.7 deg | 35.2 nV, -110.8 deg | | 85 s | square law holds (12.1 dB, phases within 0.1 deg) |
| gear 2, 12.5 ps | 5a26a3a, plain trim | 142.3 nV, -103 deg | 35.8 nV, -89.5 deg | 1.0 nV | 180 s | clean at full and quarter tones, 19.9 nV at 2 MHz at half tones |
| gear 2, 6.234 ps (commensurate) | 5a26a3a, plain trim | 140.5 nV, -100 deg | 34.9 nV, -107.5 deg | | 330 s | 18.7 nV at 2 MHz now at full tones |
| trap, 6.234 ps | 5a26a3a, plain trim | 168 nV | 134 nV | | 330 s | ringing, 60 to 114 nV at 2 MHz |
| backward Euler, 25 ps | 5a26a3a, plain trim | | 469 nV | | 84 s | steps cut near the envelope peaks |
| gear 2, 12.5 ps | 3fee707 (filtered Q2), plain trim, Cbal 33.5 fF | 24.7 nV, 56 deg | 9.45 nV, 29 deg | 2.16 nV | 180 s | the reference is small once Q2's beat is gone |
| gear 2, 12.5 ps, self-heating off | 3fee707, plain trim | 31.1 nV, 121 deg | 9.0 nV, 125 deg | 2.3 nV | 138 s | electrothermal IM2 is as large as the electrical one |

Further checks, all on 3fee707 with a plain trim: reltol 1e-9 and 1e-10, vntol 1e-10 with abstol 1e-13, and the KLU solver left the one-tone floor at 2.1 to 3.9 nV; a 7 us one-tone run read 1.1 to 2.0 nV in every 2 us window from 1 to 7 us, so the floor is not a settling tail; a run with no tone at all read 1.1 nV; dropping the kit MIM's series resistance (diagnostic copy) changed nothing. Device bypass off (bypass=0) changed nothing.

## What we learnt

- vntol 1e-10, which the first cut used, is below what Newton reaches on this netlist. Every cut step (the step falls to an eighth and climbs back) is a Newton failure, and a step that changes with the envelope puts its error on the beat.
- With a fixed step and default or 1e-9 vntol no step is cut, and the beat does not change between reltol 1e-7 and 1e-10.
- What remains is tied to the kit's HBT self-heating. With selft=0 in a diagnostic copy the square law holds. With it, runs at some steps and amplitudes carry an error of 5 to 20 nV that does not scale with the tones: the lowpassed residual at `out` switches between two levels as the envelope crosses a threshold, the thermal nodes of the input pair show spikes at the envelope's zeros, and the beat's second harmonic (2 MHz) jumps from under 2 nV to 10 to 20 nV. Setting the self-heating on one device at a time showed it from Q1a alone, not from Q1b, the loop or the second stage. Which step and amplitude are affected changes from netlist to netlist, so no step was found that is clean for every run.
- The one-tone floor of 1 to 3 nV a bin is there with self-heating off too, is the same for every tolerance and solver tried, and does not decay over 7 us.
- The electrothermal IM2 of the kit's model is real and large: turning self-heating off moved the reference's beat by about 30 nV. Sign-off keeps the self-heating.

## Where this leaves the IM2 figures

The settled setting is the one above, chosen for its uniform steps, its CPU time and its clean full-amplitude runs. Its floor and square law are measured in every CI run and printed as rows. The beat's 2 MHz harmonic, printed with each fit in the bench's log, flags a run that the self-heating error has reached. Runs with a trim array of MOS switches take about twice as long (the first cut's array: about 330 s a run).

On the extracted core (run D of the README, commit f390744) the same setting gave a one-tone floor 23.3 dB below the reference's beat and a square law of 5.04 dB, further from 12.04 dB than the schematic's 9.28 dB. The half-amplitude run's 2 MHz harmonic read 18.5 nV against the full run's 3.9 nV (im2 bench log at tt), the sign of the self-heating error above.
