# Operating points that did not converge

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
bench/nodeset_guess.py from the listing that bench/oplist.sp prints (make nodeset). After the
fix, `signoff sim signoff/oro_tia.toml stb --corner tt` gave all 30 hot samples, peak 0.817
to 0.868 (at most 0.9), and the nominal figures unchanged to their printed digits
(PM 72.70 deg, L at 400 MHz 0.744).

**The same failure in the two-tone decks.** The mechanism run's null sweep at ff_hot stopped
at code 31 with the same error. Op-only copies of the two-tone deck at every code showed it
was not rare: with the twelve-node guess of bench/nodeset.inc, 12 of the 32 codes had no
operating point at ff_hot (all converged at tt and ss_cold). A full guess taken at code 16
converged code 31 only through ngspice's transient fallback, and leaving the trim's nodes out
of it sent code 0 through the same fallback to a state with `out` at 2.95 V instead of
1.55 V, a wrong state that the fallback reports as a success. The trim's gate, shifter and
series nodes follow the code, so bench/nodeset_top.inc gives each of them a guess that is a
sum over the bit parameters, taken from listings at code 0 and at each bit alone
(bench/oplist_top.sp, make nodeset). With it, op-only copies converged without any
stepping at all 32 codes at tt, ss_cold and ff_hot, three codes of oro_tia_ref at each
corner, and codes 0, 16 and 31 of the 10 mismatch samples at 3.0 V and -40 C, every one at the
same `out` voltage as the converged runs. bench/twotone.py includes it.

**And in the noise bench.** Twelve more inner nodes added to the short guess of
bench/nodeset.inc during the first attempt above left the noise bench (85 C) without an
operating point at tt and ff_hot in the next clean-clone CI run (SIGNOFF FAIL). Op-only copies
of those decks converged with the original short guess (ff_hot after gmin stepping) and
cleanly with the full guess at all three corners, at the same `out` voltage. The AC, noise and
supply benches now include bench/nodeset_top.inc too; the short guess is back to its
original ten nodes and serves the start-up bench only, whose .ic lines start the same nodes
at zero.

The guesses are regenerated after any change of nodes. ngspice only warns on a guess for a
missing node, so tests/test_netlist.py fails when either guess names a net that the netlist
lacks.
