# HBTs above 1.5 V during power-up

The pair's current is the difference between the re-fold current and the S mirrors' share of the fold current, amplified by 1/(1 - L), about six. If the fold sources come up before the re-fold sources, the pair has no current at all for that time.

## What failed

With the startup bench's node list brought up to date, the parent commit 5a26a3a gave vce_max_v of 1.76, 1.61 and 1.86 V at tt, ss_cold and ff_hot (`signoff sim signoff/oro_tia.toml startup --corner CORNER`), against the 1.5 V limit. After the vcm change (vcm-noise.md) the same bench read 1.79 V at tt, on Q1b.

Cause: the re-fold line vgr had its 1 pF to vdd and takes its current through nref, so at power-up it lagged the master line that feeds the fold sources. At tt, between 0.6 and 1.4 us:

- the F diodes got no current, the pair stayed off, and the whole fold current ran through the level shift, lifting fa and fb to 2.7 V;
- the n1 source (on vgr) was off while S_a.o2 sank its share of the fold current, so n1 fell, Q2 turned off and out rose to 3.1 V;
- out pulled `in` to 2.4 V through Rf, the tail followed to 1.7 V, and as the tail came back down fb was still high, which put 1.79 V across Q1b.

## First attempt

The fold sources were given their own gate line, made through nref exactly like vgr, so that both lines start together. Power-up was clean (1.21, 1.25 and 1.16 V), but the operating point failed (gmin stepping, source stepping and the transient operating point all gave up) at 4 of 45 points of a sweep over supply (3.0 to 3.6 V) and temperature at the three process corners: tt at 3.6 V and 60 C, ss at 3.45 V and 85 C, ff at 3.45 and 3.6 V and 85 C. The parent converged at all 45. We dropped the change.

## Fix

vgr's capacitor returns to ground. At power-up vgr starts at 0 V, so the re-fold and n1 sources lead the fold sources. The pair then runs high for a moment and Q1 saturates, which keeps every collector-emitter voltage low, and vgr's own diode pulls the line to its level within a few hundred nanoseconds.

## Result

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| vce_max_v, committed netlist, `signoff sim signoff/oro_tia.toml startup --corner CORNER` | 1.19 V | 1.32 V | 1.15 V |
| Same netlist with xcgr back to vdd, bench/startup.sp in a scratch deck | 1.77 V | 1.60 V | 1.78 V |

The operating point converges without nodeset at all 45 points of the sweep above, both with the benches' `method=gear reltol=1e-4` and with default options, and every point lands on the right state (Q1a and Q1b between 97.8 and 100.6 uA, out within 3 mV of vcm). The sweep is a scratch deck with bench/supplies.inc and bench/fixture.inc around oro_tia. It is not committed.
