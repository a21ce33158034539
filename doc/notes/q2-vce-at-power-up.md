# Q2 above 1.5 V during power-up

Status: open. At the operating point Q2 sees 1.01, 1.04 and 0.97 V collector-emitter at tt, ss_cold and ff_hot, but during the 1 us supply ramp it passes 1.5 V at tt and ss_cold.

| Largest collector-emitter voltage in the 20 us power-up run (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Q2, first cut | 1.49 | 1.58 | 1.39 |
| Q2, this stage | 1.53 | 1.60 | 1.43 |
| Any HBT, first cut (F feed outputs in oro_loop) | 1.76 | 1.61 | 1.86 |
| Any HBT, this stage (F feed outputs in oro_loop) | 1.81 | 1.64 | 1.98 |

Cause: at ss_cold Q2 is above 1.5 V from 1.17 to 1.35 us (first cut 1.12 to 1.24 us). By then vbn has reached 2.4 V while Q2's base is still near 0.5 V, so Q2 carries almost no current and the cascode holds c2 at vbn minus its threshold. The ladder and the larger Miller cap bring Q2's base up a little later than in the first cut, which stretches that window. One attempt, a 300 kohm and 1 pF RC on the cascode gate, did not give a clean power-up run and was dropped.

A fix would have to bring Q2's base up before vbn, or hold vbn back in oro_bias until the loop has settled. Neither is done yet.

Runs: the startup bench's settle list still names nodes of an older oro_tia (ha, fbias_a, fbias_b), so it was not run. The figures come from a scratch copy of bench/startup.sp with the settle list reduced to nodes that exist, run with ngspice at each corner on commit 5a26a3a (first cut) and on commit 5a26a3a with the oro_stage2.sp of the commit that adds this note. The same runs show fb settling to 15.7 mV (first cut) and 12.1 mV (this stage) of its operating point at ss_cold over the last 2 us, against the bench's 10 mV.
