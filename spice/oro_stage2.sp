* oro_stage2
.subckt oro_stage2 n1 out vbn vbp vdd vss

* GAIN STAGE
xq2 c2 n1 e2 vss npn13G2 Nx=2  ; about 200 uA, set by the load
xre2 e2 vss vss rsil w=1u l=40u  ; 300 ohm
xmcas out vbn c2 vss sg13_hv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.7u pd=40.7u  ; holds Q2 below 1.5 V
xmload sload vbp out vdd sg13_hv_pmos w=60u l=2u ng=6 as=20.4p ad=20.4p ps=120.7u pd=120.7u  ; about 200 uA, 2 um length for output resistance
xrload vdd sload vss rppd w=2u l=10.3u  ; 1.33 kohm degeneration

* COMPENSATION
xcc out cz cap_cmim w=60u l=60u  ; 5.4 pF Miller, sets the 25 MHz crossover
xrz cz n1 vss rppd w=1u l=2.05u  ; 600 ohm moves the Miller zero into the left half plane

* WIRE LOAD ESTIMATES
cest_c2 c2 vss 3f
cest_e2 e2 vss 1f
cest_sload sload vss 3f
cest_n1 n1 vss 5f
cest_cz cz vss 5f
cest_out out vss 10f
.ends oro_stage2
