# Tail servo too slow from power-up

The servo compares `tail`, through 200 kOhm, with the replica's `tail_r` and integrates the difference on sv. sv steers xnsv, which adds about 0.9 uA to the 9 uA floor of the re-fold line vgr. A change of 0.1 uA on the line moves each pair half by about 9 uA, so sv must start close to where it ends.

## What failed

At the parent commit 5a26a3a the startup bench at ss_cold gave started = 0 (`signoff sim signoff/oro_tia.toml startup --corner ss_cold`, with the bench's node list brought up to date). fb was still moving by 15.7 mV in the last 2 us.

Cause: the servo capacitor returned to ground, so sv powered up at 0 V with xnsv off. The line then ran at its 9 uA floor and the pair far below 100 uA, and the servo had to pull it up at its small-signal speed. We measured that speed on the parent's servo, after the vcm change, with the loop opened at xnsv's gate (an AC deck with bench/supplies.inc and bench/fixture.inc, not committed). It crossed at 39 kHz at ss_cold against 59 kHz at tt and 84 kHz at ff_hot. Most of that spread came from xnsv's rhigh degeneration, which rises at the cold, slow corner while the rppd of the vgr line it steers does not. With rppd in its place the same deck read 58, 69 and 78 kHz at ss_cold, tt and ff_hot.

## Fix

- The servo capacitors return to a rest point, a copy of xnsv and its resistor at 44 times the current. sv powers up at the rest point's level, which is where the pair runs near 100 uA, and the servo only trims. The rest point runs at 40 uA with 10 pF to ground. A lighter copy moved with the servo's own current and left a loop gain of 0.07 to 0.12 at 1 MHz.
- xnsv's 200 kOhm is rppd, like the line, so the crossover holds over corners.
- 200 kOhm and 2 pF in front of xnsv's gate add a pole near 400 kHz, to keep the servo out of the 1 MHz beat.

## Result

Loop opened at xnsv's gate, same deck as above, with spice/oro_bias.sp as committed with this note:

| Corner | Crossover | Phase margin | Gain at 1 MHz | Gain at 100 Hz |
|---|---|---|---|---|
| tt | 55.8 kHz | 82 deg | 0.013 | 31 |
| ss_cold | 47.4 kHz | 82 deg | 0.009 | 30 |
| ff_hot | 63.6 kHz | 84 deg | 0.019 | 30 |

The supply ends move the crossover by under 1 kHz, and the five crossing corners run from 52 to 64 kHz.

`signoff sim signoff/oro_tia.toml startup --corner CORNER` now settles to 0.10, 0.25 and 0.07 mV at tt, ss_cold and ff_hot (the bench allows 10 mV). With both servo capacitors returned to ground in the committed netlist, bench/startup.sp in a scratch deck gives started = 0 at ss_cold again (69.6 mV).

The operating points put Q1a between 97.9 and 100.2 uA and Q1b between 98.2 and 100.6 uA at the three corners and both supply ends (3.0 and 3.6 V). The compensation loop peak on `signoff sim signoff/oro_tia.toml stb --corner CORNER` is 0.844, 0.844 and 0.843, now at 141 kHz near the servo's crossover (the parent read 0.835 at 266 kHz at tt), and the worst of the 30 hot mismatch samples is 0.854 at tt.
