# Bring-up of the diode-node loop

The loop was rebuilt so that every node of its path is an npn13G2 diode node or `tail` (oro_loop, oro_pair, oro_bias of commit 5a26a3a). Four faults were met on the way, all in scratch operating-point and stb decks at tt.

- The F outputs had collector and base swapped in the instance lines (npn13G2 takes c b e bn). The operating point showed 60 uA "flowing" with 0.15 V on the base. Fix: `xfao tail fxa efao vss`, and the same for F_b.
- The first level shift was a resistor between each Q1 collector and the node fed by the fold source. The collector current flows into the transistor, so the resistor lowered the collector instead of raising it, and Q1 sat with its base-collector junction forward-biased by 0.78 V at 55 uA. Fix: the fold source feeds the Q1 collector (`fa`), and what Q1 leaves flows through 8.3 kohm with 1 pF across it down to the S diode (`sa`), so `fa` sits 0.6 V above `sa`.
- With the servo free to set the re-fold gate line, the operating point found a state with the re-fold and n1 sources off and the pair at 28 uA. Fix: a fixed 9 uA floor on the line (xnfix), so that the re-fold current always exceeds the S mirrors' share of the fold current and the pair cannot sit off.
- The reference first broke only the F_a feed (the edit that tied xcfxa to vss missed xcfxb). With one half's feed intact, the tail followed the input at 0.75 instead of 0.5 at 400 MHz and the reference read 5.8 uV against 0.27 uV for oro_tia. Fix: both feed caps tied to vss; tests/test_netlist.py::test_loop_reference_ties_only_the_feed_caps names both.
