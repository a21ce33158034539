# Bias noise on Q1b's base

vcm is Q1b's base, so any noise voltage on it is an input signal. In the rebuilt pair a volt at vcm refers to the input as about 1/3.8 kOhm (the replica's 1 kOhm, 4.4 nV/rtHz at 85 C, gave 1.16 pA/rtHz), so the 0.5 pA/rtHz that the plan gives vcm and bias together leaves vcm under about 2 nV/rtHz.

## What failed

At the parent commit 5a26a3a the noise bench read 4.07, 4.11 and 4.10 pA/rtHz at tt, ss_cold and ff_hot (`signoff sim signoff/oro_tia.toml noise --corner CORNER`, 85 C), against the 3 pA/rtHz limit. The contributor list at tt was led by the bias block:

| Device | pA/rtHz |
|---|---|
| xrm, master degeneration | 2.11 |
| xpm, master PMOS | 1.94 |
| xrf, feedback resistor | 1.40 |
| xrtr, 1 kOhm in tail_r | 1.16 |
| xrsvcm, vcm source degeneration | 0.73 |
| xpvcm, vcm source | 0.62 |

Cause: vcm was the top of the replica stack (Q_r diode, rsil, 1 kOhm, diode), fed by a 10:1 PMOS mirror of the master. The master's noise current, times ten, flowed through the stack's 1.8 kOhm, and the stack's own resistors added their voltage on top.

A filter does not help here. An RC on Q1b's base leaves the resistor's own noise, sqrt(4kT/R)/(2 pi f C), so with 5 pF the resistor would need about 2 GOhm to stay under 1 nV/rtHz at 100 kHz, and it would carry Q1b's base current.

## Fix

- vcm is two npn13G2 diodes fed from vdd through 5.6 kOhm rppd, about 300 uA. Nothing mirrored reaches it, and the stack has no resistor.
- The replica moved off vcm. Q_r has its base on vcm, its own rsil into tail_r, and tail_r is sunk by 100 uA from an NMOS mirror. Its collector goes to vdd through an NMOS cascode on vbn, so the sink's noise does not flow into vcm.
- The servo still compares tail with tail_r, so the pair current follows the sink and not vcm's level.

The costs are a lower vcm (1.649 V against 1.714 V at tt, so the tail sits a Vbe plus 0.03 V instead of plus 0.1 V), a vcm that moves 25 mV from 3.0 to 3.6 V, and 0.35 mA more supply current (1.11 to 1.46 mA at tt).

## Result

`signoff sim signoff/oro_tia.toml noise --corner CORNER` with spice/oro_bias.sp as committed with this note. The vcm and bias columns are root sums over the contributor list.

| Corner | Input noise | vcm stack | Other bias devices | Rest of the circuit |
|---|---|---|---|---|
| tt | 2.36 | 0.59 | 0.93 | 2.08 |
| ss_cold | 2.47 | 0.63 | 0.98 | 2.18 |
| ff_hot | 2.33 | 0.56 | 0.91 | 2.08 |

All figures are pA/rtHz at 100 kHz and 85 C. The limit is met with margin, but vcm and bias together (1.07 to 1.16 pA/rtHz) are above the plan's 0.5. The other bias devices are the fold, re-fold and n1 sources, whose uncorrelated noise lands on n1. Their degeneration (0.4 V) cannot grow at 3.0 V. A trial with Nx=2 diodes in the vcm stack read 0.48 pA/rtHz for the stack at tt, at 36 mV less vcm, and was not kept.
