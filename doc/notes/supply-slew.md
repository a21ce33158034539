# Q1b above 1.5 V on fast supply changes

Status: limited in the datasheet, not fixed in the circuit. The startup bench ramps vdd, dvdd and `iref` up together over 1 us, and every HBT stays at or below 1.39 V there. A faster ramp up, a ramp down, or a step within the 3.0 to 3.6 V range puts Q1b well above 1.5 V.

## What failed

Scratch copies of the startup bench's deck on commit 0bdc393 (extracted core, code 16, the bench's source, load and trim pins), with only the supplies and the stop time changed. Before a ramp down or a drop, the supplies came up over 10 us and were held until 20 us. In the drops, dvdd and `iref` were held.

| Supply change | Corner | Largest HBT collector-emitter voltage |
|---|---|---|
| vdd, dvdd and `iref` up from 0 over 100 ns | tt | 1.74 V (Q1b) |
| the same over 10 us | tt | 1.01 V (Q2) |
| vdd, dvdd and `iref` down to 0 over 1 us | tt | 1.53 V (Q1b) |
| the same over 10 us | tt | 1.05 V (Q1b) |
| vdd from 3.6 to 3.0 V over 100 ns | tt | 1.74 V (Q1b) |
| the same over 1.67 us (0.36 V/us) | tt | 1.19 V (Q1b) |
| vdd from 3.6 to 3.0 V over 1 us | ss_cold | 1.58 V (Q1b) |
| the same over 1.67 us (0.36 V/us) | ss_cold | 1.37 V (Q1b) |

The 10 us ramp up also settled every bias and the loop to within 0.3 mV of the operating point between 28 and 30 us at tt and ss_cold.

The 0.36 V/us limit was first set from a wider sweep at that rate (ramps up and down and drops and rises of 0.6 V within the range, at tt, ss_cold, ff_hot and crossings of process, supply, temperature and passives), in which every HBT stayed at or below 1.39 V. That sweep was not repeated for this note, and its decks are not committed.

## Cause

The re-fold gate line vgr has its 1 pF to ground (power-up-order.md), while the fold sources' line has its 1 pF to vdd. When vdd falls, vgr lags it. In the 1 us drop at ss_cold the re-fold sources' source-gate voltage shrank by 56 mV (1.742 to 1.686 V) against 5 mV for the fold sources, and fb rose from 1.84 to 2.51 V over a tail that stayed near 0.9 V. We read this as the re-fold sources losing current while the fold sources keep theirs, which starves the F diodes as in power-up-order.md. The currents themselves were not probed. On the 100 ns ramp up at tt fb reached 2.69 V at 0.69 us, which we read as the same starving.

## Fix

The datasheet limits the vdd slew to 0.36 V/us, rising or falling, and lists the faster cases as failing the 1.5 V limit. The circuit is unchanged. With vgr's capacitor returned to vdd in a scratch copy, the 1 us drop at ss_cold gave 1.06 V (Q2). That connection fails the 1 us power-up (power-up-order.md), so a circuit fix has to keep the re-fold sources ahead of the fold sources on the way up without letting them fall behind on the way down.
