# oro-tia

oro-tia is a single-ended transimpedance amplifier for the baseband of a radio receiver, built at transistor level on IHP SG13G2. A signal current into `in` appears at `out` as 10 kOhm times the current. Out-of-band interferers mix down to the band in the input pair's second-order intermodulation (IM2), so the amplifier carries a loop of npn13G2 current mirrors that takes copies of the pair's collector currents out of the pair's common emitter node, after the local-feedback compensation of Totev et al. (Out-of-Band Immunity to Interference of Single-Ended Baseband Amplifiers Through IM2 Cancellation, Section III). At the interferer frequencies the loop makes the pair's tone split capacitive, and a 5-bit trimmed capacitance on the common node then moves the IM2 through a null. An otherwise identical reference, oro_tia_ref, has the loop's feed to the common node broken at the tones, and every suppression figure is taken against it.

This is the second release. Every block is kit transistors, simulated at the three corners of the specification, and the core's three leaves (oro_pair, oro_loop and oro_trim) are drawn, clean in DRC and LVS, and simulated from their extraction in every bench. oro_stage2, oro_bias and oro_rf are still schematics with estimated wire loads. The trim search logic (rtl/oro_sar.sv, doc/notes/trim-logic.md) is built and routed, a provisional tester procedure is in doc/tester_procedure.md, and the real-number model, the search on it and the datasheet come later. The IM2 target is not reached: the trim reaches the null at every corner, but a part of the beat in quadrature to what the trim moves, and the two-tone method's own floor, leave about 14 to 16 dB where 25 dB is asked for (see Results and doc/notes/im2-not-suppressed.md). Mismatch moves the null far outside the trim's span (doc/notes/mismatch.md), so the mismatch rows of the next release cannot be met by this circuit as it stands.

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

| Leaf | Size | LVS in run E | Wiring in run E | Own row | Picture |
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

All figures are from run E: `.ci/run` on a clean clone of commit 8c37370 with an empty HOME, which ran the tests (79 passed), drew and extracted the leaves, and ran `signoff run` on the four configurations. The three leaves ended SIGNOFF PASS and oro_tia SIGNOFF OPEN, and the run exited 0 (finished 2026-12-24 01:47 UTC). Run D, on commit f390744 before the trim logic was added, gave the same analog figures. The figures are of the extracted core (oro_pair, oro_loop and oro_trim, capacitance only) with oro_stage2, oro_bias and oro_rf as schematics with estimated wire loads; signoff labels such a mixed netlist "on the schematic". Noise is taken at 85 C at every corner. IM2 figures come from the two-tone setting of doc/notes/two-tone-accuracy.md, whose own floor and square-law checks fail at tt (last rows) and were not run at ss_cold, ff_hot or on the mismatch samples, so no IM2 figure below or in the notes comes from a method that passed its checks, and none is settled.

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
| IM2 below the reference after trim | at least 25 dB | 15.7 dB (code 19) | 14.5 dB (code 25) | 14.0 dB (code 7) | missed |
| Same at typical (stretch) | at least 31 dB | 15.7 dB | | | missed |
| IM2 below the reference at code 16 (stretch) | at least 15 dB | 7.0 dB | -2.0 dB | -1.6 dB | missed |
| Two-tone method's floor, one tone against the reference's beat (own row) | at least 35 dB | 23.3 dB | | | missed |
| Two-tone method's square law, full against half amplitude (own row) | 11.54 to 12.54 dB | 5.04 dB | | | missed |
| Unknown output bits of oro_sar after reset, Icarus | 0 | 0 | | | met |
| Routing and antenna violations of oro_sar, OpenROAD flow | 0 | 0 | | | met |
| Worst slack of oro_sar, slow and fast corners with 5 % derate | at least 0 ns | 0.125 ns (fast hold) | | | met |
| Search, mismatch, model and logic-bench rows | | not built | | | pending |

The drawn leaves on their own (each configuration's own row, on its extraction):

| Leaf | Row | Limit | tt | ss_cold | ff_hot | Area | Wiring |
|---|---|---|---|---|---|---|---|
| oro_pair | in-to-tail capacitance at 400 MHz | 38 to 58 fF | 48.2 fF | 53.8 fF | 43.4 fF | 817 um2 | 21.2 fF |
| oro_loop | current gain from fa to tail at 400 MHz | 0.71 to 0.87 | 0.778 | 0.785 | 0.775 | 34721 um2 | 335 fF |
| oro_trim | least step between neighbouring codes | at least 0 fF | 0.197 fF | 0.185 fF | 0.178 fF | 1489 um2 | 90.5 fF |

Each leaf had zero DRC errors and an LVS match, and oro_loop's planted layout fault (a mirror output wired to the wrong collector track, tests/faults/loop_output_on_n1.patch) was caught by LVS.

The trim logic's figures are from the reset test and the flow (doc/notes/trim-logic.md): 136 cells, 27 flip-flops, 2284 um2, setup slack 15.1 and 15.6 ns and hold slack 0.297 and 0.125 ns at the slow and fast corners at a 20 ns clock.

The trimmed code comes from the im2 bench's null estimate (three probe codes, a straight line through the beat against the trim's capacitance, the code nearest its in-phase zero), confirmed by one run at that code. It stands in for the successive-approximation search, which is not built yet. The nulls lay at codes 19.2, 24.8 and 6.9 (doc/notes/null-after-extraction.md), and a sweep of all 32 codes at tt found its least beat at code 19 too. The reference's IM2 at code 16 was 32.6, 30.7 and 32.5 nV at `out` at tt, ss_cold and ff_hot, and the part of oro_tia's beat at right angles to what the trim moves was 5.4, 5.0 and 5.4 nV, which no code reaches. At ff_hot the code 16 run found its operating point without the typical guess (doc/notes/two-tone-second-solution.md). The longer runs outside CI are in doc/notes/mechanisms.md (on the extracted core: IM2 against every code, the floor's attribution, tones away from 400 MHz, where the 400 MHz null does not hold), and, on the schematic leaves before the layout, doc/notes/mismatch.md (10 mismatch samples: the null lies -114 to +63 fF from code 16 against an 8.4 fF span) and doc/notes/crossings.md.

CPU time:

| Bench | CPU time (user plus system) |
|---|---|
| im2 | 2692 s at tt (seven two-tone runs: reference, three probe codes, the chosen code, half amplitude, one tone), 2242 s at ss_cold and 2212 s at ff_hot (five runs each), as the bench counted it in run E |
| whole CI run (run E) | 124.9 min of CPU, 1261 s (21.0 min) of wall time on 8 cores, within the 30-minute aim |

The extraction made the two-tone runs about 1.5 times as long as on the schematic (1682 s at tt in the schematic run of the previous release, `.ci/run` on commit e51e4dc).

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

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the IHP SG13G2 models and OSDI devices | every simulation |
| `signoff` | the sign-off: corners, benches, rows and faults; for the drawn leaves the kit's KLayout DRC deck, and Magic and Netgen for extraction and LVS |
| KLayout's Python module (klayout.db) with the kit's PCell library | the layout script |
| Python 3.11 with NumPy and pytest | IM2 extraction, bench commands, tests |
| Matplotlib | the mechanism plot only (`make report`) |
| GNU Make | the targets above |

`signoff run` decides. Its last line is SIGNOFF PASS, OPEN or FAIL, and only SIGNOFF PASS is signed off. OPEN means that everything that failed is listed in `signoff/pending`, with its reason.
