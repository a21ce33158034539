# Model measurement failures

The model's parameters come from about 60 ngspice runs and one Icarus run a top. These failures were met while building it, each with its fix.

- **Values split by solver notes.** At ss_cold and ff_hot the measurement stopped with "no value for xloop.xfbo2:to_c". ngspice writes its gmin-stepping notes to stderr, which landed in the middle of an echoed `VALUE` line on stdout. Each deck now appends its values to its own values.txt with `echo ... >> values.txt`, and the log is read only for errors.
- **An operating point that fails with the typical guess.** In run F, mismatch sample 21 at 3.0 V and -40 C reached no operating point for oro_tia_ref with bench/nodeset_top.inc (gmin and source stepping and the transient op all failed), so the mc row lost a sample. Without the guess the same deck converged with out 0.6 mV from in. The measurement is now made again without the guess whenever the guided one fails or lands with out more than 50 mV from in, as the two-tone runs already did. A NaN offset counts as a failure, since `abs(nan) > 0.05` is false.
- **Trim settling rounded to zero.** Compiled ahead of a testbench, the model had no `timescale` and took Icarus's default of 1 s, so its 2 us settling delay became 0 and a fast tester read the new code at once. The model now carries `timescale 1ns / 1ps`.
- **String parameter refused.** Icarus 13 would not bind `-P` to a `parameter string`, so the parameter-file path is an untyped parameter in the model and its testbenches.
