# Real-number model of the beat

model/oro_tia_model.sv gives the 1 MHz beat phasor at `out` for any trim code, from parameters that bench/model_params.py measures inside the full netlist of one top at the run's corner and mismatch seed. The search, mismatch and agreement benches, and the im2 bench's choice of the trimmed code, run on it.

## Equations

Every biased npn13G2 of the top is a second-order source driven by its own tone voltages, and the beat it makes reaches `out` through the linear circuit at 1 MHz.

| Term | Beat source | Parameters |
|---|---|---|
| Collector | i = g2 · vbe(f2) · conj(vbe(f1)) | g2 from the operating point, vbe from AC at the tones |
| Base | i / beta2 | beta2 = Ic / Ib at the operating point |
| Self-heating | p = gt/2 · (vbe(f2) · conj(vce(f1)) + vce(f2) · conj(vbe(f1))) | gt = gm / (1 + gm re) |
| Output | beat = sum of Tc · i + Tb · i / beta2 + Th · p | Tc, Tb, Th from AC at 1 MHz with a unit source at the device (collector to emitter, base to emitter, into its thermal node) |

The Taylor coefficient is g2 = gm² / (2 Ic) · k³ · h, with k = 1 / (1 + gm re) and h = 1 - r / ((1 + 2r)(1 + r)), r = Ic / IKF (re and IKF from the kit's npn13G2 card for the device's Nx). The terminal voltage reaches the junction through re (k twice), the beat current made at the junction is fed back by re (k once more), and the knee current takes about 4 % at 100 uA.

The trim acts as an admittance Y(code) on the tail, the sum of five bit admittances. Each tone voltage follows from its value at code 0 and its transfer impedance from the tail:

- v_tail(code) = v_tail(0) / (1 + z_tail · Y(code))
- v(code) = v(0) - z · Y(code) · v_tail(code)

The loop's gain and phase at the tones, the in-to-tail capacitance and the split between the halves are all inside these measured phasors, so no term of the model is fitted to a two-tone run.

The measurement takes an operating point, AC at 399, 400 and 401 MHz at code 0 with the input tones and with a unit current drawn from the tail, AC at codes 1, 2, 4, 8 and 16 for the bit admittances, and one AC run at 1 MHz for each source, about 60 runs and 100 to 145 s of ngspice a top. Devices under 1 nA (the dummies) are left out, which leaves 18 of the 26 HBTs.

Note that the transfers are measured phasors at the two tones and the beat, not first-order fits of each stage. The model therefore holds at 400/401 MHz and a 1 MHz beat only.

## Checks against transistors

All runs below were made from a scratch folder while designing, with the im2 bench's two-tone deck (bench/twotone.py) and the same header and netlist as the model's measurement.

One device (npn13G2 Nx=1 at 94 uA, self-heating off, emitter driven through a 1 kOhm tail with 60 fF, base on a source): the Taylor term without k³·h overestimated the collector beat by 14 %, and with it the model gives 9.51 nA against 9.52 nA from the two-tone transient. Driven at the base through 10 kOhm, the transient read 4 % less again, about what the base beat current does through that resistance (gm · 10 kOhm / beta2); the model's base term was not run on this case.

The extracted core with the kit's self-heating switched off in a diagnostic copy of the netlist, where the two-tone method passes its square-law check:

| Netlist | Code | Transistors | Model |
|---|---|---|---|
| Extracted core with a 39 fF null capacitor | 0 | 4.44 nV at -82 deg | 7.35 nV at -30 deg |
| | 16 | 73.95 nV at 180 deg | 66.43 nV at 180 deg |
| | 31 | 134.65 nV at 178 deg | 135.80 nV at 178 deg |
| Extracted core as drawn (43 fF) | 16 | 17.61 nV at -171 deg | 11.63 nV at -165 deg |
| | null | code 12.8 (mechanisms.md, codes 15 and 23) | code 13.5 |

So the electrical part of the model holds to about 1 dB away from the null and to about a code at it.

## With the kit's self-heating

The model's self-heating term moves the null at tt from code 13.5 to code 16 on the drawn core. The 32-code transistor sweep (mechanisms.md) puts it at code 19.2, and the same sweep with self-heating off at 12.8. The transistor runs with self-heating are not second order near the null, so they cannot settle which is right:

| Tones at code 16, drawn core, tt | 2.5 uA | 5 uA | 10 uA |
|---|---|---|---|
| Beat | 17.36 nV at -11 deg | 14.52 nV at -27 deg | 34.56 nV at -39 deg |
| Expected from 5 uA for a second-order product | 3.63 nV | | 58.1 nV |

An error of 15 to 20 nV that does not follow the tones sits on the beat wherever the kit's self-heating is on. It is the error that fails the method's square-law check on the reference (two-tone-accuracy.md), and near the null it is most of what the 5 uA run reads. We therefore take the model, not the 5 uA sweep, as the estimate of where the null lies, and the agreement rows at codes 0, 16 and 31 compare the model with runs that carry this error.

## Against the sign-off's two-tone runs

`signoff sim --out build/signoff/agree signoff/oro_tia.toml agree --corner tt` on the drawn core, self-heating on (runs F and G of the README gave the same figures):

| Figure | Model | Transistors |
|---|---|---|
| Q1a's Vbe at the operating point | 0.78635 V | 0.78635 V |
| Beat at code 0 | 74.21 nV | 85.02 nV |
| Beat at code 16 | 5.36 nV | 14.52 nV |
| Beat at code 31 | 70.60 nV | 49.09 nV |
| Null of the in-phase fit through codes 0, 16 and 31 | code 15.7 | code 19.1 |
| Part in quadrature to the trim at that null | 5.36 nV | 5.56 nV |

The errors are 8.7 dB at mid code and 3.2 dB at the worse end code, against 3 dB, and the nulls are 3.4 codes apart, against half a code. Away from the null the model and the runs agree within about 1.2 dB at code 0. The slope along the trim is 15.0 nV/fF on the model and 13.75 nV/fF on the transistor sweep.

The quadrature part is a circuit effect in both. The model gives 5.36 nV with self-heating and 3.68 nV without it (null at code 13.45), the transistor runs 5.56 nV (the three codes above) and 1.58 nV (mechanisms.md, self-heating off). So most of what no code can reach is the pair's self-heating, as the attribution runs of mechanisms.md found, and the model reaches about 17 dB at its best code against its own reference of 37.8 nV at tt.
