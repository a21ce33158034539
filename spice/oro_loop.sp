* oro_loop
.subckt oro_loop fa_d fb_d ga gb ha ga_d gb_d n1 tail fbias_a fbias_b vss

* S_A MIRROR
xsad fa_d fa_d esad vss npn13G2 Nx=1  ; about 70 uA, fold current less Q1a
xrsad esad vss vss rppd w=0.5u l=13.3u  ; 7 kohm, 0.5 V keeps the loop gain spread small
xsao1 ga fa_d esao1 vss npn13G2 Nx=1  ; copy into the loop re-fold
xrsao1 esao1 vss vss rppd w=0.5u l=13.3u
xsao2 ha fa_d esao2 vss npn13G2 Nx=1  ; copy into the signal re-fold
xrsao2 esao2 vss vss rppd w=0.5u l=13.3u

* S_B MIRROR
xsbd fb_d fb_d esbd vss npn13G2 Nx=1
xrsbd esbd vss vss rppd w=0.5u l=13.3u
xsbo1 gb fb_d esbo1 vss npn13G2 Nx=1
xrsbo1 esbo1 vss vss rppd w=0.5u l=13.3u

* F_A MIRROR
xfad ga_d ga_d efad vss npn13G2 Nx=1  ; 100 uA diode
xrfad efad vss vss rppd w=0.5u l=2.8u  ; 1.5 kohm, 0.15 V
xfao1 tail fbias_a efao1 vss npn13G2 Nx=1  ; tail feed, base AC-coupled
xrfao1 efao1 vss vss rppd w=0.5u l=2.8u
xcca ga_d fbias_a cap_cmim w=6.3u l=6.3u  ; 60 fF, with the 60 kohm bias feed a 44 MHz corner

* F_B MIRROR
xfbd gb_d gb_d efbd vss npn13G2 Nx=1
xrfbd efbd vss vss rppd w=0.5u l=2.8u
xfbo1 tail fbias_b efbo1 vss npn13G2 Nx=1
xrfbo1 efbo1 vss vss rppd w=0.5u l=2.8u
xccb gb_d fbias_b cap_cmim w=6.3u l=6.3u
xfbo2 n1 gb_d efbo2 vss npn13G2 Nx=1  ; subtracts the reference half at n1
xrfbo2 efbo2 vss vss rppd w=0.5u l=2.8u

* WIRE LOAD ESTIMATES
cest_fa_d fa_d vss 3f
cest_fb_d fb_d vss 3f
cest_ga_d ga_d vss 3f
cest_gb_d gb_d vss 3f
cest_fbias_a fbias_a vss 2f
cest_fbias_b fbias_b vss 2f
cest_ga ga vss 2f
cest_gb gb vss 2f
cest_ha ha vss 2f
cest_esad esad vss 0.5f
cest_esao1 esao1 vss 0.5f
cest_esao2 esao2 vss 0.5f
cest_esbd esbd vss 0.5f
cest_esbo1 esbo1 vss 0.5f
cest_efad efad vss 0.5f
cest_efao1 efao1 vss 0.5f
cest_efbd efbd vss 0.5f
cest_efbo1 efbo1 vss 0.5f
cest_efbo2 efbo2 vss 0.5f
.ends oro_loop
