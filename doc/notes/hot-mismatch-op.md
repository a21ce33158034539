# Hot mismatch samples without an operating point

**Failure.** The first CI run of the second version (SIGNOFF FAIL) had 5 of the 30 samples of
loop_gain_peak_hot_mismatch (tt, 85 C) end with "Transient op failed, timestep too small" in the
stability bench. Their logs show "The temperature limiting function received NaN": the first
Newton steps from the partial guess drive an HBT's thermal node to NaN, and dynamic gmin, true
gmin and source stepping all fail after that. The nominal circuit at 85 C failed the same way
in a run outside the bench, so it is the starting point, not the samples' devices.

**Attempts** (op only, samples 3, 28 and 30 of one run, then 8, 9, 24, 25 and 29 of another):
- guesses for 12 more inner nodes (bias, loop and second stage): 3 of 30 still failed, other samples;
- itl1 1000 with 50 gmin and source steps: all failed;
- rshunt 1e12: 1 of 3 converged;
- gmin 1e-10 S: all 3 converged, but in the bench 5 other samples failed;
- a guess for every node (229) from the nominal typical operating point at 27 C: all 8
  samples and the nominal circuit at 85 C converged, at the same tail voltage to 1e-7 V
  as with gmin 1e-10.

**Fix.** bench/stb.sp includes bench/nodeset_stb.inc, the full guess, written by
bench/nodeset_stb.py from the listing that bench/oplist.sp prints (make nodeset). After the
fix, `signoff sim signoff/oro_tia.toml stb --corner tt` gave all 30 hot samples, peak 0.817
to 0.868 (at most 0.9), and the nominal figures unchanged to their printed digits
(PM 72.70 deg, L at 400 MHz 0.744). The guess is regenerated after any change of nodes. ngspice only warns on a guess for a
missing node, so tests/test_netlist.py fails when the guess names a net that the netlist lacks.
