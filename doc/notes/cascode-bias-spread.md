# Cascode gate bias spread at ss_cold

Status: closed by the second version of the loop and bias (commits 5a26a3a and e8a73b9). The cascodes no longer set any HBT node, and their common gate comes from a weak-diode replica. The startup bench reads 1.12, 1.38 and 1.00 V at tt, ss_cold and ff_hot (`signoff sim signoff/oro_tia.toml startup`, commit b6ee783).

The fold and re-fold cascode gates are made as 10 uA times an rhigh resistor (vcf 75 kOhm, vcr 43 kOhm). At ss_cold (3.0 V, -40 C) the operating point puts vcf at 1.30 V and vcr at 0.74 V, against 0.89 V and 0.51 V at tt. The re-fold nodes then sit at 1.96 V, the S outputs see about 1.6 V collector-emitter, and the startup bench reports 1.63 V (S_b output) against the 1.5 V limit. The fold node reaches 2.38 V, which leaves Q1 at 1.49 V.

Cause: rhigh rises at the cold, slow corner while the PMOS gate-source drop also grows, and a resistor-made gate tracks neither the HBT's Vbe nor the cascode's own Vsg.

Planned fix: make each gate from a replica stack (a diode-connected PMOS at the cascode's current density on top of a Vbe-referred level), so the re-fold nodes follow Vbe plus a fixed margin at every corner.

Runs: an operating point at ss_cold with `signoff sim` on a scratch bench, 2026-12-22; the 1.63 V is from run A (README).
