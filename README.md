# oro-tia

oro-tia is a single-ended transimpedance amplifier for the baseband of a radio receiver, built at transistor level on IHP SG13G2. A signal current into `in` appears at `out` as 10 kOhm times the current. Out-of-band interferers mix down to the band in the input pair's second-order intermodulation (IM2), so the amplifier carries a loop of npn13G2 current mirrors that takes copies of the pair's collector currents out of the pair's common emitter node, after the local-feedback compensation of Totev et al. (Out-of-Band Immunity to Interference of Single-Ended Baseband Amplifiers Through IM2 Cancellation, Section III). At the interferer frequencies the loop makes the pair's tone split capacitive, and a 5-bit trimmed capacitance on the common node then moves the IM2 through a null. An otherwise identical reference, oro_tia_ref, has the loop's feed to the common node broken at the tones, and every suppression figure is taken against it.

This is the third release. Every block is kit transistors, simulated at the three corners of the specification, and the core's three leaves (oro_pair, oro_loop and oro_trim) are drawn, clean in DRC and LVS, and simulated from their extraction in every bench. oro_stage2, oro_bias and oro_rf are still schematics with estimated wire loads. A real-number model (model/oro_tia_model.sv, doc/notes/model.md) gives the IM2 beat against the trim code from AC measurements inside the full netlist at each corner and mismatch seed, and the trim search logic (rtl/oro_sar.sv, doc/notes/trim-logic.md) is built, routed, and checked around that model. The im2 bench trims each corner at the code that oro_sar finds on the model. The tester procedure is doc/tester_procedure.md and the datasheet doc/datasheet.md.

The IM2 target is not reached. On the model, the best code leaves a part of the beat in quadrature to what the trim moves, mostly from the pair's self-heating, at about 17 dB below the reference where 25 dB is asked for. The two-tone transistor runs cannot settle the figure either way: with the kit's self-heating they carry an error of 15 to 20 nV a 1 MHz bin that does not follow the tones, which fails the method's own checks and is most of what they read near the null (doc/notes/model.md, doc/notes/two-tone-accuracy.md). Mismatch moves the null far outside the trim's span (doc/notes/mismatch.md and the mc bench), so the mismatch yield is not met either.

## Block diagram

```
          vdd ─┬─ fold source ─────┬─ re-fold and n1 sources (servo's gate line) ── Q2's load
      oro_bias │                   │
 in ─┬─ Q1a ── fa ─ 8.3k∥1p ─ sa = S_a diode, shunt ──> S_a.o1 ──> ga = F_a diode ──> F_a.o ──┐
     │   260                        S_a.o2 ──> n1 ──> tone ladder ── Q2, cascode, Miller ── out
     │  tail <──────────────────────────────────────────────────────────────────────────────┘ (and F_b.o)
     │   260    <── slow servo (oro_bias) senses tail through 200 kOhm
     │  Q1b ── fb ─ 8.3k∥1p ─ sb = S_b diode, shunt ──> S_b.o1 ──> gb = F_b diode ──> F_b.o (tail), F_b.o2 ──> n1
     │  (base at vcm, 5 pF)
     ├── Cbal 2.1 fF and 43 fF null capacitor (in to tail); oro_trim on tail
     └────────────── Rf 10 kOhm ∥ Cf 1 pF (oro_rf) ───────────────────────────────── out
```

| Cell | File | Contents |
|---|---|---|
| oro_pair | spice/oro_pair.sp | Q1a and Q1b, one npn13G2 each at 100 uA, 260 ohm rsil emitter resistors (gm·Re near 1), Cbal of 2.1 fF (twice Q1a's Cbc) and a 43 fF null capacitor from `in` to `tail` |
| oro_loop | spice/oro_loop.sp | level shifts from each Q1 collector to its S diode; S mirrors (60 uA diode with a 12 uA shunt diode, so the loop gain sits near 0.83) and F mirrors (100 uA), every emitter resistor with a lead cap (a small one on the shunts); F outputs into `tail` through 10 kOhm ∥ 1 pF; S_a.o2 and F_b.o2 into `n1` |
| oro_loop_ref | spice/oro_loop_ref.sp, and in the benches the extracted oro_loop | oro_loop with the two 1 pF feed caps tied to vss instead of the F diodes, so the feed keeps its DC and loses the tones |
| oro_stage2 | spice/oro_stage2.sp | two-section RC ladder from `n1` to Q2's base, Q2 (Nx=2, 330 uA, 420 ohm rsil), sg13_hv NMOS cascode, PMOS load, 5.8 pF Miller cap with a 1.74 kohm zero resistor back to Q2's base |
| oro_rf | spice/oro_rf.sp | 10 kOhm rppd with 1 pF cap_cmim across it |
| oro_bias | spice/oro_bias.sp | PMOS master from `iref`, fold, re-fold and n1 sources with a common cascode gate from a weak-diode replica, vcm from a resistor-fed two-diode stack with 5 pF, a replica of Q1b and the slow tail servo on the re-fold gate line, second-stage biases |
| oro_trim | spice/oro_trim.sp | 5-bit array on `tail`, 20 MOS: a series cap_cmim per bit; bits 0 and 1 into their own rhigh-held nodes with switches driven from the pins, bits 2 to 4 switched to vss or bypassed, each through a 4-device latch level shifter from `dvdd`; drawn, 13.2 to 22.9 fF at tt, 0.31 fF a code |
| oro_tia, oro_tia_ref | spice/oro_tia.sp, spice/oro_tia_ref.sp | tops, wiring only, same instances in the same order |

| Pin | Direction | Function |
|---|---|---|
| in | analog input | signal current, DC level set through Rf |
| out | analog output | transimpedance output, 2 pF load |
| iref | bias | 10 uA drawn out of the pin |
| trim4 to trim0 | 1.2 V logic | balancing trim code |
| vdd, dvdd, vss | supply | 3.0 to 3.6 V, 1.08 to 1.32 V, ground |

## Layout

The core's leaves are drawn by layout/oro_core.py, a klayout.db script that places the kit's PCells and wires them straight (`make layout` writes build/gds/CELL.gds; GDS and extractions are never committed). Each leaf has a configuration of its own (signoff/oro_pair.toml, oro_loop.toml, oro_trim.toml) that holds it to zero errors in the kit's KLayout DRC deck, an LVS match and one row on the block alone. signoff/include/drawn.toml puts the capacitance-only extraction in place of the schematic in every configuration that simulates the amplifier, so every row of signoff/oro_tia.toml is judged on the extracted core. oro_loop_ref is the extracted oro_loop with only its two feed capacitors' top plates moved to vss, in the same instance order (`make extract`, python/oro_tia/tops.py). The im2 bench stops when the two tops differ in anything else: a device's value, its place in the netlist, or its mismatch draw at the run's seed (every HBT's area and every MIM's scale, printed by both tops).

| Leaf | Size | LVS in run G | Wiring in run G | Own row | Picture |
|---|---|---|---|---|---|
| oro_pair | 26.8 x 30.5 um | 6 devices, 6 ports | 21 fF | in-to-tail capacitance at 400 MHz, 38 to 58 fF | doc/layout_oro_pair.png |
| oro_loop | 262.8 x 132.1 um | 44 devices, 7 ports | 335 fF | current gain from fa to tail at 400 MHz, 0.71 to 0.87 | doc/layout_oro_loop.png |
| oro_trim | 47.7 x 31.2 um | 30 devices, 9 ports | 90.5 fF | least step between neighbouring codes, at least 0 fF | doc/layout_oro_trim.png |

- oro_pair: Q1a and Q1b side by side with a dummy at each end, mirror images about the pair's centre line, and their emitter resistors as series segments in A B B A order. With one emitter a half, the transistors are not in common centroid, which would need each half split into two devices (doc/notes/layout-pair.md).
- oro_loop: each mirror's devices in one row, the A and B sides mirror images about the centre line with dummies where a device has no partner, each emitter resistor under its device and the lead caps in matched rows (doc/notes/layout-loop.md).
- oro_trim: the five bits as cells in one row with a dummy MIM at each end and the three level shifters side by side. The weights come from sized MIMs and bypasses, not from counts of a unit capacitor (doc/notes/layout-trim.md).

The drawn wiring moved three things, each with a note: the loop's gain at the tones fell under its row until the shunts' lead caps were made smaller (loop-gain-extracted.md), the trim's code 15 to 16 step went negative until bits 2 to 4 were resized (layout-trim.md), and the null moved ten codes down at tt until the null capacitor grew from 39 to 43 fF (null-after-extraction.md). The DRC and LVS failures met on the way each have a note under doc/notes/layout-*.md.

![oro_pair](doc/layout_oro_pair.png)
![oro_loop](doc/layout_oro_loop.png)
![oro_trim](doc/layout_oro_trim.png)

## Results

All figures are from run G: `.ci/run` on a clean clone of commit 503a609 with an empty HOME, which ran the tests (100 passed), drew and extracted the leaves, and ran `signoff run` on the four configurations. The three leaves ended SIGNOFF PASS and oro_tia SIGNOFF OPEN, its three planted faults were caught, and the run exited 0 (finished 2026-12-24 05:48 UTC, 1661 s of wall time). Run F, on commit d9e4a20, gave the same figures, except that one mismatch sample's operating point failed there (see Mismatch below). The figures are of the extracted core (oro_pair, oro_loop and oro_trim, capacitance only) with oro_stage2, oro_bias and oro_rf as schematics with estimated wire loads; signoff labels such a mixed netlist "on the schematic". Noise is taken at 85 C at every corner. The model's figures are marked as such; every other figure is of the transistors.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Transimpedance at 100 kHz | 9500 to 10500 ohm at tt | 9959.5 ohm | | | met |
| Transimpedance against Rf at the same corner | at most 3 % | 0.019 % | 0.017 % | 0.014 % | met |
| -3 dB bandwidth | at least 5 MHz | 13.3 MHz | 10.8 MHz | 16.9 MHz | met |
| Phase margin | at least 55 deg | 73.7 deg | 76.6 deg | 68.5 deg | met |
| Compensation loop gain peak | below 1 | 0.847 | 0.846 | 0.846 | met |
| Same, 30 mismatch samples at 85 C (own row) | at most 0.9 | 0.805 to 0.868 | | | met |
| Compensation loop gain at 400 MHz (own row) | 0.7 to 0.9 | 0.736 | | | met |
| Its lag at 400 MHz (own row) | at most 30 deg | 14.2 deg | | | met |
| Start-up within 20 us | 1 | 1 | 1 | 1 | met |
| Largest HBT collector-emitter voltage | at most 1.5 V | 1.16 V | 1.39 V | 1.00 V | met |
| Input noise at 100 kHz, 85 C | at most 3 pA/rtHz | 2.39 | 2.50 | 2.38 | met |
| Supply current at 3.3 V | at most 2 mA | 1.63 mA | | | met |
| IM2 below the reference after trim, at the searched code | at least 25 dB | 4.2 dB (code 15) | 13.1 dB (code 23) | 6.2 dB (code 3) | missed |
| Same on the model (printed, no row) | | 14.8 dB | 14.5 dB | 16.6 dB | |
| Same at typical (stretch) | at least 31 dB | 4.2 dB | | | missed |
| IM2 below the reference at code 16 (stretch) | at least 15 dB | 7.0 dB | -2.0 dB | -1.6 dB | missed |
| Two-tone method's floor, one tone against the reference's beat (own row) | at least 35 dB | 23.3 dB | | | missed |
| Two-tone method's square law, full against half amplitude (own row) | 11.54 to 12.54 dB | 5.04 dB | | | missed |
| Search against the model's 32-code sweep | at most 1 code | 1 | 0 | 1 | met |
| Mismatch samples reaching 20 dB at their searched codes, model, 3.0 V and -40 C | at least 28 of 30 | 1 of 30 (0.033) | | | missed |
| Worst mismatch sample confirmed on transistors | at most 3 dB | not built | | | pending |
| Model against transistors at code 16 | at most 3 dB | 8.66 dB | | | missed |
| Model against transistors, worse of codes 0 and 31 | at most 3 dB | 3.16 dB | | | missed |
| Model's null against the transistors' (own row) | at most 0.5 code | 3.44 codes | | | missed |
| Failures of oro_sar's bench around the model | 0 | 0 (30 cases) | | | met |
| Unknown output bits of oro_sar after reset, Icarus | 0 | 0 | | | met |
| Routing and antenna violations of oro_sar, OpenROAD flow | 0 | 0 | | | met |
| Worst slack of oro_sar, slow and fast corners with 5 % derate | at least 0 ns | 0.125 ns (fast hold) | | | met |

The drawn leaves on their own (each configuration's own row, on its extraction):

| Leaf | Row | Limit | tt | ss_cold | ff_hot | Area | Wiring |
|---|---|---|---|---|---|---|---|
| oro_pair | in-to-tail capacitance at 400 MHz | 38 to 58 fF | 48.2 fF | 53.8 fF | 43.4 fF | 817 um2 | 21.2 fF |
| oro_loop | current gain from fa to tail at 400 MHz | 0.71 to 0.87 | 0.778 | 0.785 | 0.775 | 34721 um2 | 335 fF |
| oro_trim | least step between neighbouring codes | at least 0 fF | 0.197 fF | 0.185 fF | 0.178 fF | 1489 um2 | 90.5 fF |

Each leaf had zero DRC errors and an LVS match. The planted faults were each caught: a mirror output on the wrong collector track in oro_loop's layout (LVS), the Miller branch returned to n1 (phase margin), the two upper trim bits swapped at the top (the search lands 15 codes from the model's best) and a search bit cleared on the wrong sign in oro_sar (the logic bench).

The trim logic's figures are from the reset test and the flow (doc/notes/trim-logic.md): 136 cells, 27 flip-flops, 2284 um2, setup slack 15.1 and 15.6 ns and hold slack 0.297 and 0.125 ns at the slow and fast corners at a 20 ns clock.

### IM2 and the model

The im2 bench trims each corner at the code that oro_sar finds on the real-number model (doc/notes/model.md), whose parameters the bench measures inside the same netlist first. The model's best codes are 16, 23 and 4 at tt, ss_cold and ff_hot, and its reference beats 37.8, 38.5 and 39.6 nV. The transistor runs at the searched codes read 20.0, 6.8 and 15.9 nV against 32.6, 30.7 and 32.5 nV for the reference.

No IM2 figure of the transistors is settled. The two-tone method fails its own floor and square-law checks at tt, and near the null it reads mostly an error that comes with the kit's self-heating and does not follow the tones: at code 16 at tt the beat reads 17.4, 14.5 and 34.6 nV with tones of 2.5, 5 and 10 uA. With self-heating off in a diagnostic copy the method passes its square law, and the model agrees with it within about 1 dB away from the null and within a code at it. This is why the model's agreement rows and its null row are missed: they compare the model with readings that carry this error. The 32-code transistor sweep of doc/notes/mechanisms.md has its V at code 19 rather than the model's 16 for the same reason, and the previous release's 15.7 dB at code 19 was that error cancelling the beat.

On the model, what no code reaches is the part of the beat at right angles to what the trim moves, 5.4 nV against the reference's 37.8 nV at tt. The model gives 3.7 nV of it without self-heating, so most of it is the pair's own self-heating, and the best suppression the circuit can reach is about 17 dB.

### Mismatch

The mc bench runs 30 fixed-seed mismatch samples at 3.0 V and -40 C on the model, each searched by oro_sar. In run G one sample reached 20 dB (28.3 dB at code 10). In 27 samples the search ended at code 0 (16 samples) or code 31 (11), because mismatch moves the null outside the trim's span, and the suppression there ranged from -28.1 to +16.7 dB (doc/mc_suppression.png). In run F sample 21's operating point failed with the typical guess; the model's measurement is now made again without the guess when that happens, as the two-tone runs do. The transistor mismatch sweep of doc/notes/mismatch.md (10 samples, on the schematic leaves) had found the same: the null lies -114 to +63 fF from code 16, against a span of about 10 fF. The worst sample is not confirmed on transistors (signoff/pending).

The longer runs outside CI are in doc/notes/mechanisms.md (on the extracted core: IM2 against every code, the floor's attribution, tones away from 400 MHz), doc/notes/model.md (the model's checks), and, on the schematic leaves before the layout, doc/notes/mismatch.md and doc/notes/crossings.md.

CPU time:

| Bench | CPU time (user plus system) |
|---|---|
| im2 | 2809 s at tt (reference, code 16, the searched code, half amplitude and one tone, plus the model's measurement of both tops and the search), 1973 s at ss_cold and 2430 s at ff_hot, as the bench counted it in run G |
| agree | 1732 s at tt (three two-tone runs and the model) |
| whole CI run (run G) | 190.2 min of CPU, 1661 s (27.7 min) of wall time on 8 cores, within the 30-minute aim |

## Running it

Set up once (Python packages for the tests and the layout script; ngspice, the IHP kit and `signoff` are on the machine):

```
python3 -m pip install numpy pytest klayout matplotlib
```

Run one bench at one corner while designing, and the whole check as CI does:

```
make sim BENCH=ac CORNER=tt
make check
```

`make check` runs the tests (`python3 -m pytest -q tests`), draws the leaves and makes oro_loop_ref from the extracted loop (`make extract`), runs `signoff run` on signoff/oro_pair.toml, oro_loop.toml, oro_trim.toml and oro_tia.toml, and prints `signoff/pending`. `make layout_png` redraws the pictures of the leaves. Longer runs are make targets outside CI, each recorded in a note. They now simulate the extracted leaves too. The mechanism record was made again on the extracted core, while the mismatch and crossings records are from the schematic leaves before the layout and were not run again:

| Target | What it runs | Record |
|---|---|---|
| `make mechanisms` | IM2 against trim code for both tops at tt, the null and slope at every corner, the quadrature floor at 0.5, 1 and 2 MHz beats with its attribution, tones away from 400 MHz; about 80 two-tone runs of about 4 CPU minutes each | doc/notes/mechanisms.md, doc/im2_vs_code.png |
| `make mismatch` | the null sweep on 10 fixed-seed mismatch samples at 3.0 V and -40 C, both tops; 70 two-tone runs, 62 min of wall time with four at a time | doc/notes/mismatch.md |
| `make crossings` | the short benches at the crossings of the supply, temperature and process ranges | doc/notes/crossings.md |
| `make trim CORNER=...` | the trim array alone: capacitance per code, loss, switching | doc/notes/trim-corner-tracking.md |
| `make nodeset` | regenerates the full operating-point guesses of the stability bench and of the other decks on the extracted leaves (generated files, with their generator bench/nodeset_guess.py); run `make extract` first | doc/notes/hot-mismatch-op.md, doc/notes/two-tone-second-solution.md |
| `make probes` | regenerates the HBT list of the startup bench | |
| `make model_cases` | the model's parameters at ss_cold, ff_hot and two mismatch samples for the logic bench (generated files in tests/cases/) | tests/cases/README.md |
| `make datasheet_plots` | IM2 against code on the model and the transistors, and the mismatch samples' suppression, from the last `signoff run` of oro_tia | doc/datasheet.md |
| `make logic` | the stand-in unit bench of oro_sar and the logic bench on the committed parameter files | doc/notes/trim-logic.md |

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 models and OSDI devices | every simulation |
| `signoff` | the sign-off: corners, benches, rows and faults; for the drawn leaves the kit's KLayout DRC deck, and Magic and Netgen for extraction and LVS |
| KLayout's Python module (klayout.db) with the kit's PCell library | the layout script |
| Python 3.11 with NumPy and pytest | IM2 extraction, model parameters, bench commands, tests |
| Icarus Verilog 13 | the real-number model, the search and logic benches, the reset test |
| OpenROAD-flow-scripts | oro_sar through the kit's stock flow (flow/run.sh) |
| Matplotlib | the plots (`make report`, `make curves`, `make datasheet_plots`) |
| GNU Make | the targets above |

`signoff run` decides. Its last line is SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed off. OPEN means that everything that failed is listed in `signoff/pending`, with its reason.
