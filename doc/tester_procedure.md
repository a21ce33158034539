# Production trim of oro-tia

Each part's IM2 null sits at its own trim code, because mismatch in the pair and the loop moves the balance by tens of femtofarads. The tester finds the code once per part with the search logic oro_sar. oro_sar proposes a code, the tester measures the sign of the IM2 beat at that code, and oro_sar keeps or clears the bit. The part is then checked at the code that was found, and the code is stored by the product's own means (fuses or a register), which are outside this IP.

This procedure is provisional. The tone level for production and the detection time it allows have not been characterised (see Open points). The reference beat and the trim's direction per corner come from the real-number model (doc/notes/model.md), because the two-tone transistor runs near the null carry an error from the kit's self-heating.

## Setup

| Item | Setting |
|---|---|
| vdd | 3.3 V (3.0 to 3.6 V at the corners) |
| dvdd | 1.2 V (1.08 to 1.32 V) |
| iref | 10 uA drawn out of the pin |
| Source at `in` | 10 kOhm in parallel with 1 pF, AC-coupled (1 uF), as in the benches |
| Load at `out` | 2 pF |
| trim4 to trim0 | driven by oro_sar's code while the search runs |
| oro_sar clock | the tester's clock, 20 ns period |

Ramp vdd within the datasheet's slew, and after the ramp wait at least 100 us before the first measurement. Every bias and the compensation loop settle within 20 us of a 1 us supply ramp at all three corners (startup bench, run D of the README), and within 20 us of the end of a 10 us ramp at tt and ss_cold (doc/notes/supply-slew.md).

## Tones and detection

Two tones of equal amplitude at 400 MHz and 401 MHz drive `in` through the source. The IM2 beat appears at `out` at 1 MHz. The benches use 5 uA a tone, which gives a reference beat of 30.7 to 32.6 nV at `out` and an in-phase slope of about 4 nV a code near the null at tt (im2 bench, run D).

The tester detects the beat synchronously:

1. Derive a 1 MHz reference from the two tone generators, locked to the difference of their phases, so that the detected phase does not drift.
2. Mix `out` with the reference in phase and in quadrature, and integrate both for the detection time.
3. Project the result onto the trim's own direction, the phase at which the beat moves when the code changes. This direction is measured once at characterisation, from the beat at codes 0 and 31 on a golden part, and held in the test program. The search bench finds it the same way on the model at every corner.
4. The sign bit is 1 when the projection is positive, which means that the trial code is at or above the null.

The part of the beat at right angles to the trim's direction (5.0 to 5.4 nV at 5 uA a tone in run D) does not enter the sign. Only its size is checked at the end.

## Search sequence

1. Hold `rst_n` low for at least two clocks, then release it. oro_sar's outputs reset to known values.
2. Pulse `start`. oro_sar drives the first trial code (bit 4 set) and raises `request`.
3. After `request` rises, wait the settling time and then detect. The trim's level shifters switch within 15 ns at every corner (trim_cap bench), and the amplifier's DC point does not move with the code, so the settling time is set by the detection filter alone: at least five of its time constants.
4. Drive `sign` with the result and then raise `valid`. oro_sar samples `valid` through two flip-flops and takes the sign once valid has been high on two successive samples, so `sign` must be stable from before `valid` rises until `request` falls.
5. Wait for `request` to fall, then drop `valid`. oro_sar raises the next request only after it has seen `valid` low.
6. Repeat steps 3 to 5 for the remaining bits. After the fifth answer oro_sar latches the code on `trim[4:0]` and raises `done`.

## Limits at the final code

Measure the beat at the latched code with the full detection time, and the projections at the codes one below and one above.

| Check | Limit |
|---|---|
| Code | not 0 and not 31, since a code at the end of the span means that the null may lie beyond it |
| Projections at the neighbouring codes | of opposite sign, so the null lies between them |
| Beat at the final code | at most the golden reference beat less 25 dB (2.1 nV at 5 uA a tone against the model's 37.8 nV at tt) |
| Search time | five answers within the test program's time-out |

## A failing part

- The code ends at 0 or 31. The part's mismatch has moved the null outside the trim's span. The transistor mismatch sweep outside CI (doc/notes/mismatch.md, on the schematic) put the null up to 114 fF from mid code, against a span of about 10 fF, so this is the common failure of the present design.
- The code is inside the span but the beat stays above the limit. The quadrature part dominates. Every part of the present design fails this way at 25 dB, because the quadrature part alone is about 17 dB below the reference on the model at tt (doc/notes/model.md).
- `request` never rises after `start`, or never falls after `valid`. The logic or the clock is faulty.

## Open points

- At 5 uA a tone the output noise (about 24 nV/rtHz, from 2.4 pA/rtHz input noise at 10 kOhm) needs roughly 150 s of detection for each bit to resolve one code near the null. Production needs larger tones, and the tone level up to which the beat stays second order has not been characterised. The simulation's own square-law check fails even at 5 uA (doc/notes/two-tone-accuracy.md).
- The model's best code lies at 16, 23 and 4 at tt, ss_cold and ff_hot, so ff_hot leaves four codes below the null. A part whose null moves by more than that, as most mismatch samples do, ends at code 0 or 31.
