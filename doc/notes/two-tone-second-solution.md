# A second operating point in the two-tone runs

## Failure

In the first three-corner im2 run on the extracted leaves (`signoff sim --out build/signoff/im2_c43 signoff/oro_tia.toml im2 --corner tt,ss_cold,ff_hot`), oro_tia at code 16 and ff_hot started its transient from an operating point with out at 2.951 V and n1 at 0.781 V, 1.40 V and 93 mV away from oro_tia_ref's. The bench went on: the beat at code 16 read 51.6 nV where the straight line through the other codes gives about 40 nV, and the probes scattered by 9.2 nV about the line against 1.1 to 1.5 nV at the other corners.

## Cause

The full guess (bench/nodeset_top.inc) is the typical operating point at 27 C. At ff_hot that run's gmin and source stepping both failed from it, and the transient operating point then settled on a second solution with the second stage near its rail. The same deck without the guess found the right point (out 1.5507 V against in 1.5498 V). Extraction made no new node for the guess to miss: the guess was regenerated on the extracted leaves (`make nodeset`), and the other corners and code 16 of the reference converged as before.

## Fix

Each two-tone run now finds its operating point alone first, with the guess, and checks out against in, which the feedback holds within a few millivolts. Where they differ by more than 50 mV the point is found again without the guess, the two-tone run goes without it, and a note is left in the run's folder, which the im2 bench lists. A run whose operating point is still off fails. In the rerun at ff_hot (`signoff sim --out build/signoff/im2_ff signoff/oro_tia.toml im2 --corner ff_hot`) the code 16 run read 1.4014 V with the guess and 0.0008 V without it.
