# No operating point at ff_hot with more Q2 degeneration

Three sizings of Q2 that worked at tt gave no operating point at ff_hot. ngspice reported "Transient op failed, timestep too small" after gmin and source stepping had failed, and the stb bench then had no value.

| Q2 current at tt | Q2 emitter rsil | ff_hot |
|---|---|---|
| 335 uA | 420 ohm (l = 60 um) | converges, kept |
| 335 uA | 570 ohm (l = 80 um) | converges |
| 335 uA | 780 ohm (l = 110 um) | no operating point |
| 453 uA | 350 ohm (l = 50 um) | converges |
| 453 uA | 500 ohm (l = 70 um) | no operating point |
| 515 uA | 390 ohm (l = 55 um) | no operating point |

Cause: the run log shows "The temperature limiting function received NaN" before the failure, which is the HBT self-heating node. The 780 ohm case converges once the ff_hot header is changed to 27 C, and still fails with 3.3 V, typical HBT models or typical MOS models at 85 C, so the trigger is the temperature. Which device's thermal node goes first was not isolated.

Fix: Q2 stays at about 330 uA with 420 ohm, which converges at tt, ss_cold and ff_hot and in the 30 hot mismatch samples of the stb bench. The first cut's ac run at ff_hot prints the same NaN message and recovers, so any later change near this point should be checked at 85 C first.

Runs: `signoff sim signoff/oro_tia.toml stb --corner ff_hot --samples 0` and scratch operating-point decks at ff_hot, on commit 5a26a3a with oro_stage2.sp changed only in Q2's load and emitter resistor.
