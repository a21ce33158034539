# Trim span against step tracking

oro_trim must place the amplifier's IM2 null at 10.06 fF at ff_hot, 15.1 fF at tt and 18.19 fF at ss_cold, so code 0 must sit at or below 10.4 fF at tt with steps of about 0.26 fF. Bits 0 and 1 are divided bits whose switches take the trim pins directly. Bits 2, 3 and 4 are bypassed bits, each with its own shifter and a decoupled gateb. The array has 20 MOS.

## What failed

The array as it stood (bits 0 to 3 divided, bit 4 bypassed) sits at 14.8 fF at code 0 once every bit is resized to 0.26 fF steps. An off divided bit leaves its series capacitor minus its own step on the tail, and that capacitor cannot go below the 2.1 fF of a minimum MIM. A smaller shunt would need a shorter rhigh hold, whose lower resistance then costs Q at code 0. An off bypassed bit leaves only its switch and bypass capacitance, 1.6 to 2.7 fF here, so bits 2 and 3 had to be bypassed as well. Bypasses on three bits with shifters on all five would need 28 MOS, so bits 0 and 1 lost their shifters. Their switches have their source at vss, and dvdd turns them on at 1.4 and 1.1 kOhm at tt.

The bypassed bits then spread the steps at the corners. A bypassed weight is its series capacitor minus a fixed capacitance, so it follows the MIM corner at Cs/w, while a divided weight follows it at nearly twice the MIM's own rate. Each bit's weight at a corner against its weight at tt, as committed:

| Bit | Kind | ss_cold | ff_hot |
|---|---|---|---|
| 0 | divided | 1.175 | 0.836 |
| 1 | divided | 1.170 | 0.838 |
| 2 | bypassed | 1.221 | 0.778 |
| 3 | bypassed | 1.168 | 0.832 |
| 4 | bypassed | 1.149 | 0.850 |

Bit 2 cannot be slowed to the divided bits' rate, because its series capacitor would have to be smaller than a minimum MIM. Bit 4 can be sped up only by adding fixed capacitance, which lands on the tail at code 0. The steps where bit 2 or bit 4 turns on therefore move against the others, and the largest and least steps differ by 2 to 1 at ss_cold and ff_hot.

| Array | Corner | Code 0 | Code 31 | Least step | Largest step | Ratio | q_min |
|---|---|---|---|---|---|---|---|
| As it stood, resized | tt | 14.84 fF | 22.91 fF | 0.259 fF | 0.263 fF | 1.01 | 82.3 |
| As it stood, resized | ss_cold | 15.73 fF | 25.05 fF | 0.197 fF | 0.306 fF | 1.56 | 89.6 |
| As it stood, resized | ff_hot | 13.92 fF | 20.77 fF | 0.217 fF | 0.289 fF | 1.33 | 75.0 |
| Bit 2 divided | tt | 11.80 fF | 19.87 fF | 0.259 fF | 0.272 fF | 1.05 | 58.1 |
| Bit 2 divided | ss_cold | 12.32 fF | 21.69 fF | 0.275 fF | 0.309 fF | 1.12 | 61.2 |
| Bit 2 divided | ff_hot | 11.28 fF | 18.05 fF | 0.216 fF | 0.242 fF | 1.12 | 52.7 |
| Committed | tt | 10.20 fF | 18.58 fF | 0.262 fF | 0.312 fF | 1.19 | 52.3 |
| Committed | ss_cold | 10.49 fF | 20.26 fF | 0.215 fF | 0.419 fF | 1.95 | 54.9 |
| Committed | ff_hot | 9.90 fF | 16.90 fF | 0.196 fF | 0.389 fF | 1.99 | 51.9 |

Runs: `signoff sim bench/mechanisms.toml trim_cap --corner CORNER` with spice/oro_trim.sp and bench/trim_cap.sp as committed with this note, and with two variants of spice/oro_trim.sp, whose switching figures do not apply. The bit weights above are the code 1, 2, 4, 8 and 16 capacitances of the committed runs less code 0.

- As it stood, resized: bits 0 to 3 divided with shifters and 2 um switches, series MIMs of 1.14, 1.3, 1.7 and 2.1 um squares, rhigh holds of 284, 207.5, 293.5 and 302.5 um. Bit 4 bypassed as before, with a 1.72 by 2.31 um MIM and a 1.5 um switch.
- Bit 2 divided: bit 2 as a directly driven divided bit (1.6 um MIM, 184 um rhigh, 4 um switch). Bit 3 with a 1.5 by 1.48 um MIM and a 0.5 um switch, bit 4 with a 2.06 by 2.095 um MIM, a 1.5 um switch and a 0.5 um bypass. Bits 0 and 1 as committed with holds of 269.5 and 177 um.

The bit 2 divided array keeps the steps even, but its code 0 at ff_hot is 11.28 fF, so ff_hot's null stays below code 0 as it did before (11.2 fF).

## Fix

- Bits 2 and 3 are bypassed like bit 4, and bits 0 and 1 drive their switches from the pins.
- The tt weights are set off binary (1.10, 2.15 and 4.34 fF for bits 2 to 4 on the schematic) so that the tt ratio stays at 1.19 while the corner ratios are as low as the rates allow. The drawn array's wiring adds to the switched bits, so the series MIMs of bits 2 to 4 were resized for the extraction (1.32, 2.61 and 5.12 fF at tt, layout-trim.md).
- Bit 4's bypass is 0.5 um wide. Its extra 0.6 fF at code 0 brings bit 4's corner rate nearer the divided bits.
- Q is held above 50 by the switch widths of bits 2 to 4 (0.4, 0.75 and 1 um) and by bit 1's 174 um hold. The least Q is at codes 20 and 21.

## Open

The corner ratios of about 2 miss the 1.1 to 1.2 the array had before. Code 0 at or below 10.4 fF and even steps at the corners cannot be had together with these bit kinds, and the IM2 runs on the whole amplifier that would decide between the committed array and the bit 2 divided one were not run.

The three bypassed bits also follow the tail's DC level. A scratch run of the bench at tt with the tail at 0.70 and 1.00 V read 10.26 and 10.14 fF at code 0 and 0.309 and 0.322 fF for the largest step, against 10.20 and 0.312 fF at 0.85 V. The corners at other tail levels were not run.
