# Tail servo could not hold the pair current

Status: superseded. Since commit 5a26a3a the servo moves the re-fold gate line and no longer feeds the F outputs' bases (doc/notes/servo-start.md).

The first tail servo was a PMOS pair with 100 kOhm source degeneration, to keep it below 50 kHz. It settled with the tail 34 mV above the replica, so the pair ran at 58 uA a side instead of 100 uA.

Cause: the servo output also supplies the base current of both F feed outputs through the 60 kOhm feeds, about 0.25 uA. With the degeneration, the pair's whole differential range was 0.17 uA for that input error, so it could not source the base current.

Fix: no degeneration, a 5 uA tail and an 8 um / 4 um NMOS mirror. The remaining offset is 9 mV (pair at 96 uA a side against 110 uA in the replica). By estimate (about 70 uS into the 8 pF output cap, times 0.32 V of tail per volt of feed) the servo loop now crosses near 400 kHz rather than below 50 kHz. That crossing was not simulated. Both tops carry the same servo.

Runs: operating points at tt with `signoff sim` on a scratch bench, 2026-12-22, one per servo variant.
