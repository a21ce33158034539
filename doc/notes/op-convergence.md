# Operating point at ff_hot

After the bias block and the second stage were merged (commit c8b6664), the operating point of the ac, noise, idd, stb and startup decks failed at ff_hot: ngspice's gmin and source stepping both ended with every node at NaN and "trouble with xdut.xpair.xq1a". Each block alone converged.

Cause: not isolated. With the kit's HBT self-heating off (a diagnostic copy with selft=0) the same netlist converged, and so did it with gmin raised to 1e-11 for oro_tia but not for oro_tia_ref, so the failure sits in the first Newton steps of a netlist whose compensation loop has a DC gain near 0.84 and whose HBTs carry thermal nodes. A guess on four nodes (in, out, tail, vcm) converged every case but broke the startup bench, because with uic ngspice takes node guesses as the initial state.

Fix: bench/nodeset.inc gives the op a start on ten main nodes at their typical levels, and every deck includes it. bench/startup.sp also sets the same nodes to zero with .ic, so its supply ramp still starts from zero. With it, all six cases (both tops at tt, ss_cold and ff_hot) converge to within 1 % of the pair's 100 uA.

Still open: 5 of 30 hot mismatch samples of the stb bench fail the operating point at ff_hot (`signoff sim signoff/oro_tia.toml stb --corner ff_hot`). The row that uses those samples runs at tt only, where all 30 converge.
