* oro_bias
.subckt oro_bias iref vcm tail fa fb ga gb n1 vbn vbp vdd vss

* MASTER
xpm iref iref sm vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA unit
xrm vdd sm vss rppd w=0.5u l=76u  ; 40 kohm, 0.4 V
xcref iref vdd cap_cmim w=26u l=26u  ; 1 pF

* CASCODE GATE FROM A WEAK DIODE
xpcg vcp vcp scg vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; about 0.4 V more than a unit's Vsg
xrcg vdd scg vss rppd w=0.5u l=76u
xncg vcp nref ncgs vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 uA
xrncg ncgs vss vss rppd w=0.5u l=38u

* NMOS REFERENCE
xpun nref iref spun vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpun vdd spun vss rppd w=0.5u l=76u
xnref nref nref snref vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrnref snref vss vss rppd w=0.5u l=38u  ; 20 kohm
xccg vcp vss cap_cmim w=26u l=26u

* FOLD SOURCES, 172 UA
xpsfa dfa iref sfa vdd sg13_hv_pmos w=68.8u l=1u ng=8 as=23.4p ad=23.4p ps=137.8u pd=137.8u
xrsfa vdd sfa vss rppd w=1u l=8.95u  ; 2.33 kohm
xpcfa fa vcp dfa vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u
xpsfb dfb iref sfb vdd sg13_hv_pmos w=68.8u l=1u ng=8 as=23.4p ad=23.4p ps=137.8u pd=137.8u
xrsfb vdd sfb vss rppd w=1u l=8.95u
xpcfb fb vcp dfb vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u

* RE-FOLD AND N1 SOURCES, 160 UA, ON THE SERVO'S GATE LINE
xpsga dga vgr sga vdd sg13_hv_pmos w=64u l=1u ng=8 as=21.8p ad=21.8p ps=128.7u pd=128.7u
xrsga vdd sga vss rppd w=1u l=9.6u  ; 2.5 kohm
xpcga ga vcp dga vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u
xpsgb dgb vgr sgb vdd sg13_hv_pmos w=64u l=1u ng=8 as=21.8p ad=21.8p ps=128.7u pd=128.7u
xrsgb vdd sgb vss rppd w=1u l=9.6u
xpcgb gb vcp dgb vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u
xpsn dn vgr sn vdd sg13_hv_pmos w=64u l=1u ng=8 as=21.8p ad=21.8p ps=128.7u pd=128.7u  ; tracks the re-fold sources, so servo moves cancel at n1
xrsn vdd sn vss rppd w=1u l=9.6u
xpcn n1 vcp dn vdd sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u

* RE-FOLD GATE LINE
* The line's capacitor returns to ground, not to vdd, so the re-fold and n1 sources power up ahead
* of the fold sources. A fold current that leads leaves the pair off and out at the rail, and Q1
* then sees more than 1.5 V once the tail comes back down.
xpmr vgr vgr smr vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrmr vdd smr vss rppd w=0.5u l=76u
xcgr vgr vss cap_cmim w=26u l=26u  ; 1 pF

* COMMON-MODE REFERENCE
* vcm is fed from vdd by a resistor rather than a mirrored source, because a mirror at this current
* puts the master's noise on Q1b's base. Its level only sets headroom, since the servo works from
* the replica below.
xrv vdd vcm vss rppd w=1u l=21.5u  ; 5.6 kohm, about 300 uA
xqv1 vcm vcm vmid vss npn13G2 Nx=1  ; 300 uA holds the stack near 1.5 nV/rtHz
xqv2 vmid vmid vss vss npn13G2 Nx=1
xcvcm vcm vss cap_cmim w=58u l=58u  ; 5 pF, Q1b's base is AC ground at the tones

* REPLICA HALF
xqr cr vcm er vss npn13G2 Nx=1  ; replica of Q1b
xrer er tail_r vss rsil w=0.5u l=18.5u  ; Q1b's emitter resistor
xnrc vdd vbn cr vss sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.7u pd=80.7u  ; wide for 0.4 V on the replica, keeps the sink's noise off vcm
xnrs tail_r nrg nrss vss sg13_hv_nmos w=42.2u l=2u ng=4 as=14.35p ad=14.35p ps=85.1u pd=85.1u  ; 100 uA, sets the pair's current
xrnrs nrss vss vss rppd w=0.5u l=3.8u  ; 2 kohm
xprg nrg iref sprg vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA unit
xrprg vdd sprg vss rppd w=0.5u l=76u
xnrg nrg nrg nrgs vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; low density, so xnrs keeps its headroom at 0.75 V
xrnrg nrgs vss vss rppd w=0.5u l=38u  ; 20 kohm

* TAIL SERVO
xrts tail ts vss rhigh w=0.5u l=74u  ; 200 kohm keeps the servo's gates off the tail
xcts ts vss cap_cmim w=18u l=18u  ; 0.5 pF
xpst sst iref sst2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA
xrst vdd sst2 vss rppd w=0.5u l=76u
xpsa da ts sst sst sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpsb sv tail_r sst sst sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnsa da da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsb sv da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcsv sv vrest cap_cmim w=82u l=82u  ; 10 pF, dominant pole, crossover 47 to 64 kHz
xrsf sv svf vss rppd w=0.5u l=380u  ; 200 kohm
xcsf svf vrest cap_cmim w=36.5u l=36.5u  ; 2 pF, second pole near 400 kHz keeps the servo out of the beat
xnsv vgr svf nsvs vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; about 0.9 uA of the line's 10 uA
xrnsv nsvs vss vss rppd w=0.5u l=380u  ; 200 kohm, rppd like the line it steers, so the servo gain holds over corners
xnfix vgr nref nfixs vss sg13_hv_nmos w=1.8u l=2u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u  ; 9 uA floor, so the re-fold sources never starve the pair
xrnfix nfixs vss vss rppd w=0.5u l=42.2u  ; 22 kohm

* SERVO REST POINT
* The servo capacitors return to a copy of xnsv rather than to ground, so sv powers up where the
* pair runs near its nominal current and the slow servo only trims. From ground, sv starts 1 V low
* and the pair takes longer than 20 us to settle at ss_cold.
xpsr vrest iref ssr vdd sg13_hv_pmos w=16u l=1u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u  ; 40 uA, low impedance for the capacitors
xrsr vdd ssr vss rppd w=0.5u l=19u  ; 10 kohm
xnsr vrest vrest nsrs vss sg13_hv_nmos w=88u l=2u ng=8 as=29.9p ad=29.9p ps=176.7u pd=176.7u  ; 44 xnsv at 44 times its current
xrnsr nsrs vss vss rppd w=0.5u l=8.55u  ; 4.5 kohm, xrnsv over 44
xcrest vrest vss cap_cmim w=82u l=82u  ; 10 pF, holds the rest point still at the beat

* SECOND STAGE BIAS
xrvbp iref vbp vss rhigh w=0.5u l=36u  ; filters the load gate
xpvbn vbn iref svbn vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrsvbn vdd svbn vss rppd w=0.5u l=76u
xnvbn1 vbn vbn vbnm vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcvbn vbn vss cap_cmim w=26u l=26u
xnvbn2 vbnm vbnm vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOAD ESTIMATES
cest_sm sm vss 1f
cest_vrest vrest vss 1f
cest_ssr ssr vss 1f
cest_nsrs nsrs vss 1f
cest_vcp vcp vss 2f
cest_vgr vgr vss 2f
cest_ts ts vss 1f
cest_sv sv vss 1f
cest_svf svf vss 1f
cest_da da vss 1f
cest_dfa dfa vss 1f
cest_dfb dfb vss 1f
cest_dga dga vss 1f
cest_dgb dgb vss 1f
cest_dn dn vss 1f
cest_er er vss 0.5f
cest_ncgs ncgs vss 1f
cest_nfixs nfixs vss 1f
cest_nref nref vss 1f
cest_nsvs nsvs vss 1f
cest_scg scg vss 1f
cest_sfa sfa vss 1f
cest_sfb sfb vss 1f
cest_sga sga vss 1f
cest_sgb sgb vss 1f
cest_smr smr vss 1f
cest_sn sn vss 1f
cest_snref snref vss 1f
cest_spun spun vss 1f
cest_sst sst vss 1f
cest_sst2 sst2 vss 1f
cest_svbn svbn vss 1f
cest_vmid vmid vss 1f
cest_cr cr vss 1f
cest_nrg nrg vss 1f
cest_nrss nrss vss 1f
cest_nrgs nrgs vss 1f
cest_sprg sprg vss 1f
cest_tail_r tail_r vss 1f
cest_vbnm vbnm vss 1f
.ends oro_bias
