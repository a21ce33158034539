# Two-tone transient accuracy

The output beat of oro_tia is a few hundred nV on a 1.58 V output, seven decades below the DC level. With gear integration, reltol 1e-4 and 100 ps steps the beat at `out` read 214 nV at -151 deg; tighter runs disagreed with it and with each other.

Convergence runs at tt, on the same netlist with a fixed 10 fF in place of the trim array (`out`, `in` and `tail` beats):

| method, reltol, maximum step | out | in | tail |
|---|---|---|---|
| gear, 1e-4, 100 ps | 214 nV, -151 deg | 95 nV | 1020 nV |
| gear, 1e-6, 100 ps | 448 nV, 177 deg | 142 nV | 1078 nV |
| gear, 1e-7, 50 ps | 236 nV, -158 deg | 148 nV | 1081 nV |
| trap, 1e-6, 50 ps | 271 nV, -164 deg | 150 nV | 1079 nV |
| trap, 1e-7, 25 ps | 270 nV, -160 deg | 147 nV | 1083 nV |

Cause: gear's numerical damping of the 400 MHz tones at the output stage, which is where part of the beat is made.

With the trap, 1e-6, 50 ps setting a run with the second tone removed read 3.7 nV at `out`, and one run took about 55 s of CPU.

The real trim array then brought the scatter back. The first 32-code sweep at 50 ps read oro_tia_ref between 82 and 205 nV with no trend in the code, far more than the trim's few femtofarads can move. Code 9 of the reference, rerun alone:

| method, reltol, maximum step | out |
|---|---|
| trap, 1e-6, 50 ps (first sweep) | 205 nV |
| trap, 1e-7, 50 ps | 112 nV, -104 deg |
| trap, 1e-6, 25 ps | 129 nV, -129 deg |
| trap, 1e-7, 25 ps | 124 nV, -135 deg |

Code 30 at 1e-7 and 25 ps stopped with a too-small time step at 1.34 us, so 1e-7 is not usable as the bench setting.

Probable cause, not isolated by a run: the array's switch and bottom-plate nodes are small and stiff, and trapezoidal integration rings on them at 50 ps steps. With a plain 10 fF capacitor in place of the array, the 1e-6, 50 ps run had agreed with a 1e-7, 25 ps run within 1 nV.

Fix: the two-tone decks use trapezoidal integration, reltol 1e-6 and a 25 ps maximum step, within the 100 ps limit. That is within 4 % and 6 deg of the 1e-7 run at code 9, and costs about 200 to 330 s of CPU a run (330 s was measured with other runs sharing the machine).

Runs: single two-tone decks at tt run by hand with ngspice on copies of the bench decks, 2026-12-22 and 2026-12-23.
