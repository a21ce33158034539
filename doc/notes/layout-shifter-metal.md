# Metal1 and Metal2 notches in the level shifter

DRC reported M1.b, M1.d and M2.b in each of the three shifters.

- M1.b: a 0.16 um wire joined a 0.26 um gate contact pad, which left 0.15 to 0.17 um notches beside the pad at the xnl gate and the xpl gate. The wires that leave a gate pad are now 0.26 um wide up to their first bend.
- M1.d: the pmos drain strips are 0.16 by 0.3 um, and with a Via1 pad they stayed under 0.09 um2. A 0.3 by 0.3 um Metal1 pad is added on each drain.
- M2.b: on the outb node, the Via1 pad on xpl's drain and the Metal2 pad of the stack up to Metal3 were 0.15 um apart along a 0.2 um wire. One Metal2 box now covers both.
