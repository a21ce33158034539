# Trim bypass gate driven by the tail

Bit 4 of oro_trim shorts its series capacitor when it is off. xbypass4 connects `x4` to `tail`, so its channel carries the tail's full 400 MHz voltage. Its gate is the level shifter's `gateb4`, which the latch holds high through a 0.3/2 um PMOS of some 60 kOhm. The gate-to-channel capacitance therefore drives `gateb4`, and the PMOS's resistance appears as conductance at the tail.

## What failed

Without decoupling on `gateb4`, the conductance at code 0 rose by about 0.11 uS and q_min fell under 50 at ff_hot.

| gateb4 | Corner | q_min | Conductance at code 0 |
|---|---|---|---|
| no decoupling | tt | 59.4 | 498 nS |
| no decoupling | ff_hot | 49.3 | 565 nS |
| 38 fF to vss (committed) | tt | 75.7 | 388 nS |
| 38 fF to vss (committed) | ff_hot | 62.1 | 448 nS |

Runs: `signoff sim bench/mechanisms.toml trim_cap --corner CORNER` with spice/oro_trim.sp as committed with this note, and again without xdecouple4.

## Fix

xdecouple4, a 5 by 5 um MIM (38 fF) from `gateb4` to vss, holds the gate at AC ground. The bypass switch is kept at 0.3 um, since a wider channel couples more into the gate and also adds its own capacitance at the tail.

The cost is a slower rise of `gateb4` after the pin falls, because the weak pull-up now charges 38 fF. bench/trim_cap.sp includes `gateb4` in its switching figures, and the worst rise reads 11.3, 11.9 and 10.5 ns at tt, ss_cold and ff_hot, well inside 100 ns.
