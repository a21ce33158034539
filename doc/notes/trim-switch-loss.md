# Trim Q too low with narrow switches

Status: the switch sizes below were changed when the span was widened (doc/notes/trim-span.md); the loss mechanism still sets them.

In oro_trim each divided bit is a series MIM into its own node, and one sg13_hv NMOS grounds that node when the bit is on. The switch's on-resistance then sits in series with the whole series capacitor, so its loss at the tail is ω²·Cs²·Ron. In the first cut each switch sat behind the shared series capacitor and its loss was divided down, which is why 3 kOhm switches were enough there.

## What failed

With 0.3 um switches on bits 0 to 3 (about 5 kOhm on), the array's Q fell far below 50, and the conductance at code 31 rose above 1 uS. The run below did not resize the other devices, so its steps are uneven as well, but the loss is what rules this size out.

| Switches on bits 0 to 3 | Corner | q_min | Conductance at code 31 |
|---|---|---|---|
| 0.3 um | tt | 27.3 | 1301 nS |
| 0.3 um | ff_hot | 28.7 | 1123 nS |
| 2 um (committed) | tt | 75.7 | 325 nS |
| 2 um (committed) | ff_hot | 62.1 | 287 nS |

Runs: `signoff sim bench/mechanisms.toml trim_cap --corner CORNER` with spice/oro_trim.sp as committed with this note, and again with xswitch0 to xswitch3 at w=0.3u (as=0.102p ad=0.102p ps=1.28u pd=1.28u).

## Fix

- The divided bits get 2 um switches (0.75 kOhm at tt), which keeps each branch's own Q above 110 at 400 MHz.
- A wider switch on a divided bit does not add capacitance at code 0, because its off capacitance is part of the node's shunt. It does take that share from the rhigh hold, which is then shorter and lossier, so the width stops at 2 um.
- Bit 4's switch stays at 1.5 um. Its off capacitance sits on the tail whenever bit 4 is off, and it also sets the loss of the bypass path.
