# oro-tia datasheet

oro-tia is a single-ended 10 kOhm transimpedance amplifier for a receiver's baseband on IHP SG13G2, with cancellation of the input pair's second-order intermodulation (IM2) by a loop of npn13G2 mirrors and a 5-bit trimmed balancing capacitance. The trim code is found per part by the successive-approximation search oro_sar, run by the tester (doc/tester_procedure.md). The core (oro_pair, oro_loop, oro_trim) is drawn; the second stage, the bias and the feedback resistor are schematics.

Every figure below names the run that made it and says whether it comes from the extracted core, the schematic or the real-number model. "Extracted" means the extracted core with the schematic oro_stage2, oro_bias and oro_rf, which the sign-off labels "on the schematic".

## Pins

| Pin | Direction | Function |
|---|---|---|
| in | analog input | signal current; DC level set through Rf |
| out | analog output | transimpedance output, up to 2 pF load |
| iref | bias | 10 uA drawn out of the pin |
| trim4 to trim0 | 1.2 V logic input | trim code, from oro_sar's `code` or the tester |
| vdd | supply | 3.0 to 3.6 V |
| dvdd | supply | 1.08 to 1.32 V, trim level shifters and oro_sar |
| vss | ground | |

oro_sar's own pins are in doc/notes/trim-logic.md.

## Operating conditions

| Condition | Range |
|---|---|
| vdd | 3.0 to 3.6 V |
| dvdd | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Source at `in` | 10 kOhm in parallel with 1 pF, AC-coupled |
| Load at `out` | 2 pF |
| oro_sar clock | 20 ns |
| vdd slew, rising or falling | at most 0.36 V/us, within 3.0 to 3.6 V too (a ramp between 0 V and full supply over at least 10 us, doc/notes/supply-slew.md) |

The corners of the sign-off are tt (3.3 V, 27 C), ss_cold (slow devices and passives, 3.0 V, -40 C) and ff_hot (fast, 3.6 V, 85 C).

## Electrical characteristics

From run G (`.ci/run` on a clean clone of commit 503a609, see the README), extracted core. Noise is at 85 C at every corner.

| Figure | Condition | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Transimpedance at 100 kHz | | 9959.5 | | | ohm |
| Transimpedance against Rf at the same corner | | 0.019 | 0.017 | 0.014 | % |
| -3 dB bandwidth | 2 pF load | 13.3 | 10.8 | 16.9 | MHz |
| Phase margin | | 73.7 | 76.6 | 68.5 | deg |
| Input noise current at 100 kHz | 85 C, source excluded | 2.39 | 2.50 | 2.38 | pA/rtHz |
| Supply current, vdd and dvdd | 3.3 V | 1.63 | | | mA |
| Compensation loop gain peak | 1 kHz to 10 GHz | 0.847 | 0.846 | 0.846 | |
| Largest HBT collector-emitter voltage | operating point and a 1 us power-up with `iref` ramped alongside vdd | 1.16 | 1.39 | 1.00 | V |
| Start-up | 1 us supply ramp | within 20 us | within 20 us | within 20 us | |

![Transimpedance against frequency](zt_vs_frequency.png)
![Input noise against frequency](noise_vs_frequency.png)

The two curves are from `make curves` on the extracted core at the three corners, run for commit 3629a61, whose netlists and layout run G simulated unchanged.

## IM2

Two tones of 5 uA each at 400 and 401 MHz drive `in` through the source, and the IM2 product is read at `out` at the 1 MHz beat. oro_tia_ref is the same circuit with the compensation loop's feed broken, so it shows what the input pair does without cancellation. oro_tia's code is the one oro_sar finds on the real-number model at that corner (search bench). IIP2 is referred to the input current: the beat at `out` divided by the transimpedance (10 kOhm) gives the input-referred IM2 current, and IIP2 = (5 uA)^2 / that current.

| Figure | Source | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Trim code | oro_sar on the model | 15 | 23 | 3 | |
| oro_tia beat at out, trimmed | transistors | 20.01 | 6.77 | 15.91 | nV |
| oro_tia_ref beat at out, code 16 | transistors | 32.59 | 30.72 | 32.53 | nV |
| Ratio (IM2 suppression) | transistors | 4.2 | 13.1 | 6.2 | dB |
| oro_tia IIP2, trimmed | transistors | 12.5 | 36.9 | 15.7 | A |
| oro_tia_ref IIP2 | transistors | 7.7 | 8.1 | 7.7 | A |
| oro_tia beat at out, trimmed | model | 6.87 | 7.28 | 5.87 | nV |
| oro_tia_ref beat at out, code 16 | model | 37.83 | 38.49 | 39.57 | nV |
| Ratio (IM2 suppression) | model | 14.8 | 14.5 | 16.6 | dB |
| oro_tia IIP2, trimmed | model | 36.4 | 34.3 | 42.6 | A |
| oro_tia_ref IIP2 | model | 6.6 | 6.5 | 6.3 | A |
| oro_tia beat at out, code 16 (untrimmed) | transistors | 14.52 | 38.76 | 39.11 | nV |

All IM2 figures are from run G. IIP2 is in amperes of input tone current (peak).

The transistor figures come from the two-tone transient bench, whose floor and square-law checks fail at tt (23.3 dB and 5.04 dB, against 35 dB and 12.04 +/- 0.5 dB). With the kit's self-heating the runs carry an error of 15 to 20 nV that does not follow the tones, which near the null is most of what they read (doc/notes/model.md). The model's figures come from AC measurements of the same netlist at the same corner. It agrees with the transistors within about 1 dB where the method passes its own checks (self-heating off in a diagnostic copy). Neither column is a settled sign-off figure, and the specification's 25 dB is missed on both.

![IM2 against trim code](im2_model_vs_code.png)

The plot shows the model's beat against the code for both tops at the three corners (lines), the transistor runs of the sign-off at code 16 and at the searched code (circles) and the reference's run (squares), and the 32-code transistor sweep at tt (dotted, `make mechanisms`, doc/notes/mechanisms.md). The transistor sweep's V lies three codes above the model's. We read it as the code where the method's self-heating error and the beat cancel (doc/notes/model.md).

## Beyond the specification: tone frequency

The trim is set at 400 MHz, and the null is narrow in frequency because the loop's phase and the capacitive split both change with the tones.

The table is the model at tt from `make model_tones` (finished 2026-12-24 05:47, bench/model_tones.py of commit b130985), with oro_tia at the code searched at 400 MHz.

| Tones (MHz) | oro_tia at code 15 | oro_tia_ref at code 16 | Ratio | Best code at these tones |
|---|---|---|---|---|
| 400/401 | 6.87 nV | 37.83 nV | 14.8 dB | 16 (5.36 nV) |
| 800/801 | 22.74 nV | 9.19 nV | -7.9 dB | 26 (1.38 nV) |
| 1200/1201 | 15.74 nV | 3.57 nV | -12.9 dB | 28 (0.65 nV) |
| 1600/1601 | 10.58 nV | 1.66 nV | -16.1 dB | 29 (0.39 nV) |
| 2000/2001 | 7.35 nV | 1.02 nV | -17.1 dB | 29 (0.29 nV) |
| 2400/2401 | 5.31 nV | 0.98 nV | -14.7 dB | 28 (0.18 nV) |

Above 400 MHz the reference's own beat falls about as the square of the tone frequency, since the tone voltage across the source's and the input's capacitance falls as the frequency, while oro_tia's falls much less, so the code set at 400 MHz leaves oro_tia 8 to 17 dB above the reference. At each tone pair another code would null it again.

![IM2 against tone frequency, model](im2_vs_tone_model.png)

The transistor runs of `make tones` (doc/im2_vs_tone.png, doc/notes/mechanisms.md) read over 100 nV for both tops from 1200 MHz up with a beat harmonic of 35 to 69 nV, the mark of the method's error, so the model's curve is the one given here.

## Mismatch

The mc bench of run G ran 30 fixed-seed mismatch samples at 3.0 V and -40 C on the model, each searched by oro_sar, against the specification's 28 of 30 reaching 20 dB. One sample reached it (28.3 dB at code 10). In 27 samples the search ended at code 0 (16 samples) or code 31 (11), because mismatch moves the null outside the trim's span, and the suppression there ranges from -28.1 to +16.7 dB. The worst sample is not confirmed on transistors.

![Suppression of the mismatch samples](mc_suppression.png)

## Trim and search

oro_sar searches the code in five tester decisions (doc/tester_procedure.md, doc/notes/trim-logic.md).

| Figure | Value |
|---|---|
| Search against the best code of the model's 32-code sweep | 1, 0 and 1 codes at tt, ss_cold and ff_hot |
| Self-checking bench around the model (five parameter files) | 30 cases, 0 failures |
| Unknown outputs after reset (Icarus) | 0 |
| Routing violations, kit's stock OpenROAD flow | 0 |
| Worst slack, slow and fast corners, 5 % derate, 20 ns clock | 0.125 ns (fast hold) |
| Cells, flip-flops, area | 136, 27, 2284 um2 (doc/notes/trim-logic.md) |

The figures are from run G, except the last row.

## Layout

| Leaf | Size | Picture |
|---|---|---|
| oro_pair | 26.8 x 30.5 um | ![oro_pair](layout_oro_pair.png) |
| oro_loop | 262.8 x 132.1 um | ![oro_loop](layout_oro_loop.png) |
| oro_trim | 47.7 x 31.2 um | ![oro_trim](layout_oro_trim.png) |

oro_stage2, oro_bias and oro_rf are not drawn, and there is no top-level assembly or LEF.

## Limitations

- IM2 after trim is about 17 dB below the reference on the model at tt, against 25 dB. What no code reaches is mostly the pair's self-heating.
- Most mismatch samples put the null outside the trim's span.
- The two-tone transistor method does not resolve the beat near the null with the kit's self-heating.
- The null is narrow in tone frequency.
- A supply change faster than the slew row, such as a ramp up over 100 ns, a ramp down over 1 us or a 0.6 V drop within the range over 1 us, takes Q1b above 1.5 V collector-emitter, so these cases fail the specification's limit.
