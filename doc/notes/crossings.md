# Crossings of the ranges

The sign-off corners are tt, ss_cold (3.0 V, -40 C, slow devices, worst-case passives and HBTs) and ff_hot (3.6 V, 85 C, fast, best-case). The ranges also allow the combinations below, so each block's shortest benches were run once at each of them, outside CI, with `make crossings` (bench/crossings.toml, mismatch samples left out). Noise is taken at 85 C as in sign-off.

| Crossing | Process | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ff_hot_passives_wcs | ff | 3.0 V | 85 C | wcs |
| ss_cold_passives_bcs | ss | 3.0 V | -40 C | bcs |
| sf_cold | sf | 3.0 V | -40 C | typ |
| fs_hot | fs | 3.6 V | 85 C | typ |

## Results

Run: `signoff sim bench/crossings.toml ac stb noise idd startup --corner ... --samples 0` on the netlists of commit b6ee783 (the trim array of that commit), 2026-12-23.

| Crossing | zt against Rf | Bandwidth | Phase margin | Loop peak | Noise | Supply | Started | Largest HBT Vce |
|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | 0.016 % | 11.1 MHz | 75.1 deg | 0.847 | 2.46 pA/rtHz | 1.66 mA | 1 | 1.458 V (Q1b) |
| ff_hot_3v0 | 0.013 % | 17.5 MHz | 67.7 deg | 0.843 | 2.34 pA/rtHz | 1.60 mA | 1 | 0.974 V |
| ff_hot_passives_wcs | 0.058 % | 10.2 MHz | 75.0 deg | 0.827 | 2.47 pA/rtHz | 1.58 mA | 1 | 1.340 V |
| ss_cold_passives_bcs | 0.004 % | 18.3 MHz | 69.7 deg | 0.848 | 2.34 pA/rtHz | 1.58 mA | 1 | 1.111 V |
| sf_cold | 0.008 % | 14.0 MHz | 72.5 deg | 0.848 | 2.36 pA/rtHz | 1.57 mA | 1 | 1.176 V |
| fs_hot | 0.029 % | 13.3 MHz | 71.3 deg | 0.838 | 2.35 pA/rtHz | 1.69 mA | 1 | 1.112 V |

Every block works at every crossing and every row the crossings can judge is met, so no crossing was added as a row. The closest is the largest HBT collector-emitter voltage at ss_cold_3v6, 42 mV under the 1.5 V limit, reached by Q1b during power-up; the sign-off ss_cold corner (3.0 V) reads 1.38 V. The transimpedance at typical is a tt-only row and is not judged here.

The trim array alone (bench/trim_cap.sp) and the two-tone benches were not run at the crossings.

The bias block's first cut (commit e8a73b9) was also run at slow-cold with best-case passives and with worst-case HBTs, fast-hot at 3.0 V, and fast devices with worst-case passives at 3.0 and 3.6 V (startup, ac, noise and stb, from a scratch configuration that was not kept), and passed the same way. Its largest case was the input pair's base-collector junction forward-biased by 0.14 V at slow-cold with best-case passives, inside the plan's 0.2 V allowance.
