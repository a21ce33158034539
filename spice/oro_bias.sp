* oro_bias
.subckt oro_bias iref vcm tail fa fb ga gb ha fa_d fb_d ga_d gb_d n1 fbias_a fbias_b vbn vbp vdd vss

* MASTER
xpm iref iref sm vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA unit, 0.4 V overdrive, drawn out of iref by the bench
xrm vdd sm vss rhigh w=0.5u l=14.6u  ; 40 kohm, 0.4 V degeneration for low source noise
xcref iref vdd cap_cmim w=26u l=26u  ; 1 pF gate filter
xrvbp iref vbp vss rhigh w=0.5u l=36u  ; 100 kohm, filters the load gate with its own capacitance

* FOLD SOURCES
xpsfa fa iref sfa vdd sg13_hv_pmos w=60u l=1u ng=6 as=20.4p ad=20.4p ps=120.7u pd=120.7u  ; 150 uA, 15 units
xrsfa vdd sfa vss rppd w=1u l=10.1u  ; 2.67 kohm
xpsfb fb iref sfb vdd sg13_hv_pmos w=60u l=1u ng=6 as=20.4p ad=20.4p ps=120.7u pd=120.7u
xrsfb vdd sfb vss rppd w=1u l=10.1u

* FOLD CASCODES
xpcfa fa_d vcf fa fa sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 50 uA, holds fa near 2 V
xpcfb fb_d vcf fb fb sg13_hv_pmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* RE-FOLD SOURCES
xpsga ga iref sga vdd sg13_hv_pmos w=60u l=1u ng=6 as=20.4p ad=20.4p ps=120.7u pd=120.7u  ; 150 uA
xrsga vdd sga vss rppd w=1u l=10.1u
xpsgb gb iref sgb vdd sg13_hv_pmos w=60u l=1u ng=6 as=20.4p ad=20.4p ps=120.7u pd=120.7u
xrsgb vdd sgb vss rppd w=1u l=10.1u
xpsha ha iref sha vdd sg13_hv_pmos w=60u l=1u ng=6 as=20.4p ad=20.4p ps=120.7u pd=120.7u
xrsha vdd sha vss rppd w=1u l=10.1u

* RE-FOLD CASCODES
xpcga ga_d vcr ga ga sg13_hv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 100 uA, own gate keeps S outputs under 1.5 V
xpcgb gb_d vcr gb gb sg13_hv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xpcha n1 vcr ha ha sg13_hv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* CASCODE GATES
xpvcf vcf iref svcf vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsvcf vdd svcf vss rhigh w=0.5u l=14.6u
xrvcf vcf vss vss rhigh w=0.5u l=27.5u  ; 75 kohm, about 0.9 V, holds fa near 2 V
xcvcf vcf vss cap_cmim w=36.5u l=36.5u  ; 2 pF, cascode gates must be AC ground at the tones
xpvcr vcr iref svcr vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsvcr vdd svcr vss rhigh w=0.5u l=14.6u
xrvcr vcr vss vss rhigh w=0.5u l=15.7u  ; 43 kohm, about 0.5 V, re-fold nodes near 1.45 V
xcvcr vcr vss cap_cmim w=36.5u l=36.5u  ; 2 pF
xpvbn vbn iref svbn vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsvbn vdd svbn vss rhigh w=0.5u l=14.6u
xnvbn1 vbn vbn vbnm vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two gate-source drops, about 2 V
xcvbn vbn vss cap_cmim w=26u l=26u  ; 1 pF
xnvbn2 vbnm vbnm vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMMON-MODE REFERENCE AND REPLICA
xpvcm vcm iref svcm vdd sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; 100 uA, nominal pair half current
xrsvcm vdd svcm vss rppd w=1u l=15.2u  ; 4 kohm
xqr1 vcm vcm er1 vss npn13G2 Nx=1  ; replica of one pair half
xqr2 vcm vcm er2 vss npn13G2 Nx=1
xrer1 er1 tail_r vss rsil w=0.5u l=42u
xrer2 er2 tail_r vss rsil w=0.5u l=42u
xqd1 tail_r tail_r vss vss npn13G2 Nx=1  ; tail target one Vbe above ground
xqd2 tail_r tail_r vss vss npn13G2 Nx=1

* TAIL SERVO
xpst sst iref vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 5 uA
xpsa da tail sst sst sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpsb sv tail_r sst sst sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsa da da vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsb sv da vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcsv sv vss cap_cmim w=73u l=73u  ; 8 pF, dominant pole of the servo
xrisoa sv fbias_a vss rhigh w=0.5u l=21.9u  ; 60 kohm, with the 60 fF coupling cap a 44 MHz corner
xrisob sv fbias_b vss rhigh w=0.5u l=21.9u

* WIRE LOAD ESTIMATES
cest_sm sm vss 1f
cest_sfa sfa vss 1f
cest_sfb sfb vss 1f
cest_sga sga vss 1f
cest_sgb sgb vss 1f
cest_sha sha vss 1f
cest_vcf vcf vss 1f
cest_vcr vcr vss 1f
cest_svcf svcf vss 1f
cest_svcr svcr vss 1f
cest_svbn svbn vss 1f
cest_vbnm vbnm vss 1f
cest_svcm svcm vss 1f
cest_er1 er1 vss 1f
cest_er2 er2 vss 1f
cest_tail_r tail_r vss 1f
cest_sst sst vss 1f
cest_da da vss 1f
cest_sv sv vss 1f
.ends oro_bias
