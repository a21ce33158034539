# Second stage IM2 from the tones at n1

The 400 and 401 MHz tones reach n1 as a current about as large as the tone current at the source. In the first cut n1 showed 251 V/A at 400 MHz (tt), so Q2's base-emitter junction carried about 0.45 mV of each 5 uA tone and squared them. Q2's beat at out lies about 80 deg from the pair's, so the input trim cannot cancel it, and it is the same in both tops.

## Design

- A two-section RC ladder sits between n1 and Q2's base (1.5 pF at n1, 1 kohm, 1.5 pF, 1 kohm, 0.6 pF at the base). n1 is driven by current sources, so the shunt caps divert the tones, and at DC the series resistors drop only Q2's base current.
- The Miller branch returns to Q2's base, behind the ladder. The ladder is then in the transimpedance loop but not in the Miller loop (doc/notes/tone-filter-in-miller-loop.md).
- The zero resistor is 1.74 kohm instead of 600 ohm, which puts the Miller zero near crossover, where its lead pays for the ladder's lag. Cc is 5.8 pF instead of 5.4 pF to hold the crossover.
- Q2 runs at about 330 uA instead of 165 uA, with 420 ohm of rsil instead of 284 ohm. For a given base voltage, Q2's beat at out falls as the square of 1 + gm Re, because degeneration cuts both the junction voltage and the share of Q2's IM2 current that leaves the device. gm_eff stays near 2 mS, so the Miller pole moves little.

## Estimate of the beat at out

Each HBT's IM2 current is taken as Ic / (2 (nf Vt)^2) times V2 times the conjugate of V1, where V1 and V2 are its internal base-emitter tone phasors for 5 uA tones at the source, nf = 1.018 and Vt is kT/q at the corner's temperature. V2 times the conjugate of V1 is the phasor at +1 MHz. ngspice 45 does not return the VBIC's internal base and emitter nodes as vectors, so the internal voltage is the collector current of an AC run at 400 and 401 MHz divided by the device's gm at the operating point. The IM2 current is multiplied by the transfer to out at 1 MHz of an AC current injected between the device's collector and emitter. The estimate leaves out junction capacitance, the Early effect and the MOS devices. Only the sum at out can be checked, by the two-tone bench, and that bench was not run for this change.

The runs are scratch decks (AC and operating point, gear, reltol 1e-4) on the flattened oro_tia with a 0 V sense source in series with each estimated collector. "First cut" is commit 5a26a3a. "This stage" is commit 5a26a3a with the oro_stage2.sp of the commit that adds this note.

| Figure at 400 MHz, per ampere of the source, tt | First cut | This stage |
|---|---|---|
| n1 | 251 V/A | 69 V/A |
| Q2 base to the junction side of its emitter (e2) | 97.3 V/A | 2.60 V/A |
| Q2 internal base-emitter voltage | 89.5 V/A | 2.21 V/A |

| Beat at out (nV) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Q2, first cut | 216 | 276 | 177 |
| Q2, this stage | 0.26 | 0.24 | 0.28 |
| Q1a plus Q1b, first cut | 474 | 420 | 503 |
| Q1a plus Q1b, this stage | 443 | 409 | 471 |
| Q2 against the pair, this stage | 80 deg | 79 deg | 83 deg |

The pair's figure is the difference of two terms of 3.3 to 4.3 uV each (Q1a and Q1b), so it ranks the sources but does not predict the two-tone result. The estimate overshot the simulated total in the first cut too (doc/notes/mechanisms.md).

## Loop, noise and supply

All from `signoff sim signoff/oro_tia.toml BENCH --corner CORNER` (stb with `--samples 0`) on the two file states above. The gain margin is read from the stb bench's mainloop.txt at the first -180 deg crossing.

| Figure | First cut tt / ss_cold / ff_hot | This stage tt / ss_cold / ff_hot |
|---|---|---|
| Phase margin (deg) | 83.8 / 92.7 / 76.2 | 72.6 / 74.6 / 67.7 |
| Crossover (MHz) | 19.6 / 21.1 / 19.8 | 19.1 / 22.7 / 18.4 |
| Gain margin (dB) | 39.1 / 37.3 / 38.5 | 17.8 / 15.8 / 19.7 |
| Bandwidth (MHz) | 12.3 / 10.3 / 15.5 | 13.7 / 11.0 / 17.5 |
| Compensation loop peak | 0.835 / 0.832 / 0.838 | 0.835 / 0.832 / 0.838 |
| Input noise at 100 kHz, 85 C (pA/rtHz) | 4.066 / 4.105 / 4.097 | 4.063 / 4.107 / 4.093 |
| Stage 2 share of that noise (pA/rtHz) | 0.088 / 0.149 / 0.052 | 0.156 / 0.270 / 0.089 |
| Q2 collector-emitter voltage at the operating point (V) | 1.196 / 1.212 / 1.155 | 1.009 / 1.035 / 0.966 |

Transimpedance at tt is 9958.9 ohm (first cut 9959.2 ohm) and the supply current at tt is 1.284 mA (first cut 1.115 mA). The stage 2 share is the root sum of squares of the input-referred contributors under xstage2, almost all of it Q2's own. The noise row misses at every corner in both states because of the bias block (its master resistor and PMOS give about 2.1 and 1.9 pA/rtHz).

The stb bench's 30 mismatch samples at tt and 85 C give a compensation loop peak of 0.813 to 0.847 (first cut 0.813 to 0.847), a phase margin of 69.9 to 73.2 deg (first cut 79.8 to 81.4 deg) and a crossover of 14.0 to 16.0 MHz (first cut 15.4 to 18.2 MHz).

## Open points

- The crossover falls with temperature more than it did, because the zero's lead depends on Q2's 1/gm_eff. At tt and 85 C it is 15.2 MHz nominal and under 15 MHz in some mismatch samples. Single stb runs at ss_cold with 85 C and at ff_hot with -40 C (`--at temp=85`, `--at temp=-40`) give 12.5 and 31.7 MHz (first cut 13.7 and 29.5 MHz), with phase margins of 75.1 and 69.1 deg.
- Q2's collector-emitter voltage through power-up is above 1.5 V at tt and ss_cold (doc/notes/q2-vce-at-power-up.md).
