# Trim steps against the MIM corner

Status: the Fix below was replaced when the span was widened; bits 2 and 3 are now bypassed too and bits 0 and 1 take the pins directly (doc/notes/trim-span.md). The rates measured here still explain the corner ratios there.

The cap corners move every cap_cmim by ±10 %, but the rhigh end capacitance and the MOS junctions of oro_trim do not follow. Each bit's weight therefore moves with the MIM corner at its own rate. The steps stay even only if every bit moves at about the same rate, and the one that matters most is the code 15 to 16 step, where bit 4 replaces bits 0 to 3.

We measured each bit alone at ss_cold and ff_hot, and give the change of its weight per unit change of the MIM capacitance. These were single-bit decks with the bench's tail at 0.85 V, run with ngspice in a scratch folder and not committed.

| Bit as built | Weight at tt | Rate |
|---|---|---|
| Divided, shunt from rhigh (bits 0 to 3, committed) | 0.16 to 1.30 fF | 1.62 to 1.75 |
| Bypassed (bit 4, committed) | 2.60 fF | 1.70 |
| Bit 3 bypassed instead of divided | 1.19 fF | 2.36 |
| Bit 0 with a 3.55 um MIM shunt and a 100 um rhigh | 0.16 fF | 1.10 |

A bypassed bit moves at Cs/w, since the switch capacitance it subtracts is fixed. For bit 4 that ratio is 1.7, close to the divided bits. For bit 3 the same fixed switch capacitance is a larger share of a smaller weight, so it moves far faster.

## What failed

Bypassing bit 3 saves 1.5 fF at code 0 (10.43 against 11.94 fF at tt), but the steps spread badly at the corners. A MIM shunt on bit 0 costs less, but it still spreads the steps at ss_cold and ff_hot.

| Variant | Corner | Least step | Largest step | Ratio |
|---|---|---|---|---|
| Bit 3 bypassed | tt | 0.156 fF | 0.179 fF | 1.15 |
| Bit 3 bypassed | ss_cold | 0.143 fF | 0.240 fF | 1.67 |
| Bit 3 bypassed | ff_hot | 0.058 fF | 0.203 fF | 3.48 |
| Bit 0 MIM shunt | tt | 0.161 fF | 0.176 fF | 1.10 |
| Bit 0 MIM shunt | ss_cold | 0.178 fF | 0.218 fF | 1.22 |
| Bit 0 MIM shunt | ff_hot | 0.113 fF | 0.143 fF | 1.27 |
| Committed | tt | 0.160 fF | 0.174 fF | 1.09 |
| Committed | ss_cold | 0.179 fF | 0.204 fF | 1.14 |
| Committed | ff_hot | 0.120 fF | 0.141 fF | 1.17 |

Runs: `signoff sim bench/mechanisms.toml trim_cap --corner CORNER` with spice/oro_trim.sp as committed with this note, and with two variants of it. In the first, bit 3 is built like bit 4 (xseries3 at 1.36 um, xswitch3 at 1 um, a 0.3 um xbypass3 and a 5 um decoupling MIM on gateb3, no xhold3). In the second, xhold0 is 100 um long and a 3.55 um MIM shunts x0.

## Fix

- Bits 0 to 3 are divided bits whose shunt is mostly rhigh end capacitance. Bit 0's rhigh is 504 um long for that reason.
- Only bit 4 is bypassed.
- The tt weights are set so that the code 15 to 16 step sits slightly above the others at tt (0.174 fF), because it is the least step at ff_hot.

## Tail level

The bypassed bit's junctions see the tail's DC level, so its weight also follows that level. A scratch run of the bench's code sweep at tt with the tail at 0.70, 0.85 and 1.00 V read 0.150, 0.174 and 0.197 fF for the code 15 to 16 step, while every other step stayed between 0.160 and 0.163 fF. The amplifier's tail sits near 0.83 V, so bench/trim_cap.sp now holds the tail at 0.85 V instead of 1.0 V. At a corner the tail level moves with the pair's Vbe, and the bench does not follow it.
