* oro_loop_ref
.subckt oro_loop_ref fa fb ga gb n1 tail vss

* LEVEL SHIFT
* The fold source feeds the Q1 collector, and what Q1 leaves flows down to the S diode, so
* Q1's collector sits 0.6 V above it and clears its base at -40 C.
xrlsa fa sa vss rppd w=0.5u l=16u  ; 8.3 kohm at 72 uA
xclsa fa sa cap_cmim w=26u l=26u  ; 1 pF, shorts the shift at the tones
xrlsb fb sb vss rppd w=0.5u l=16u
xclsb fb sb cap_cmim w=26u l=26u

* S_A MIRROR
xsad sa sa esad vss npn13G2 Nx=1  ; 60 uA diode
xrsad esad vss vss rppd w=0.5u l=11.2u  ; 5.8 kohm, 0.35 V
xcsad esad vss cap_cmim w=24.2u l=24.2u  ; lead cap, 0.9 pF keeps the mirror flat to 400 MHz
xsash sa sa essh vss npn13G2 Nx=1  ; shunt, 12 uA, sets L near 0.83
xrsash essh vss vss rppd w=0.5u l=58u  ; 29 kohm
xcsash essh vss cap_cmim w=8u l=8u  ; small, so the shunt takes less of the tones; holds L(400M) near 0.74 with the drawn wiring
xsao1 ga sa esao1 vss npn13G2 Nx=1  ; copy into F_a
xrsao1 esao1 vss vss rppd w=0.5u l=11.2u
xcsao1 esao1 vss cap_cmim w=24.2u l=24.2u
xsao2 n1 sa esao2 vss npn13G2 Nx=1  ; copy into n1
xrsao2 esao2 vss vss rppd w=0.5u l=11.2u
xcsao2 esao2 vss cap_cmim w=24.2u l=24.2u

* S_B MIRROR
xsbd sb sb esbd vss npn13G2 Nx=1
xrsbd esbd vss vss rppd w=0.5u l=11.2u
xcsbd esbd vss cap_cmim w=24.2u l=24.2u
xsbsh sb sb esbsh vss npn13G2 Nx=1
xrsbsh esbsh vss vss rppd w=0.5u l=58u
xcsbsh esbsh vss cap_cmim w=8u l=8u
xsbo1 gb sb esbo1 vss npn13G2 Nx=1
xrsbo1 esbo1 vss vss rppd w=0.5u l=11.2u
xcsbo1 esbo1 vss cap_cmim w=24.2u l=24.2u

* F_A MIRROR
xfad ga ga efad vss npn13G2 Nx=1  ; 100 uA diode
xrfad efad vss vss rppd w=0.5u l=3.8u  ; 2 kohm, 0.2 V
xcfad efad vss cap_cmim w=31.2u l=31.2u  ; 1.5 pF lead cap
xrfxa ga fxa vss rppd w=0.5u l=19u  ; 10 kohm DC feed of the tail output's base
xcfxa vss fxa cap_cmim w=26u l=26u  ; tied to vss: same DC, no tones fed to tail
xfao tail fxa efao vss npn13G2 Nx=1  ; tail feed
xrfao efao vss vss rppd w=0.5u l=3.8u
xcfao efao vss cap_cmim w=31.2u l=31.2u

* F_B MIRROR
xfbd gb gb efbd vss npn13G2 Nx=1
xrfbd efbd vss vss rppd w=0.5u l=3.8u
xcfbd efbd vss cap_cmim w=31.2u l=31.2u
xrfxb gb fxb vss rppd w=0.5u l=19u
xcfxb vss fxb cap_cmim w=26u l=26u
xfbo tail fxb efbo vss npn13G2 Nx=1
xrfbo efbo vss vss rppd w=0.5u l=3.8u
xcfbo efbo vss cap_cmim w=31.2u l=31.2u
xfbo2 n1 gb efbo2 vss npn13G2 Nx=1  ; subtracts the reference half at n1
xrfbo2 efbo2 vss vss rppd w=0.5u l=3.8u
xcfbo2 efbo2 vss cap_cmim w=31.2u l=31.2u
.ends oro_loop_ref
