* oro_stage2
.subckt oro_stage2 n1 out vbn vbp vdd vss

* GAIN STAGE
* Q2's IM2 at out falls as the square of 1 + gm Re, so the current is doubled and Re raised
* with gm_eff kept near 2 mS, so the Miller pole moves little.
xq2 c2 b2 e2 vss npn13G2 Nx=2  ; about 330 uA, set by the load
xre2 e2 vss vss rsil w=1u l=60u  ; 420 ohm, gm Re about 5.5
xmcas out vbn c2 vss sg13_hv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u  ; holds Q2 near 1 V
xmload sload vbp out vdd sg13_hv_pmos w=120u l=2u ng=12 as=40.8p ad=40.8p ps=240.7u pd=240.7u  ; about 330 uA, 2 um length for output resistance
xrload vdd sload vss rppd w=2u l=4.9u  ; 670 ohm degeneration

* TONE FILTER
* n1 is driven by current sources, so the shunt caps divert the tones before the Miller node,
* and at DC the series resistors drop only Q2's base current.
xcn1 n1 vss cap_cmim w=31.6u l=31.6u  ; 1.5 pF
xrl1 n1 mid vss rppd w=1u l=3.62u  ; 1 kohm
xcmid mid vss cap_cmim w=31.6u l=31.6u  ; 1.5 pF
xrl2 mid b2 vss rppd w=1u l=3.62u  ; 1 kohm
xcb2 b2 vss cap_cmim w=20u l=20u  ; 0.6 pF, also shunts the tones that reach b2 from out

* COMPENSATION
* The Miller branch returns to b2, behind the filter, so the filter stays out of the local loop.
xcc out cz cap_cmim w=62u l=62u  ; 5.8 pF, crossover near 19 MHz at tt
xrz cz b2 vss rppd w=1u l=6.5u  ; 1.74 kohm puts the zero near crossover, where its lead pays for the filter's lag

* WIRE LOAD ESTIMATES
cest_c2 c2 vss 3f
cest_e2 e2 vss 1f
cest_sload sload vss 3f
cest_n1 n1 vss 5f
cest_mid mid vss 3f
cest_b2 b2 vss 3f
cest_cz cz vss 5f
cest_out out vss 10f
.ends oro_stage2
