* oro_pair
.subckt oro_pair in vcm fa fb tail vss

* INPUT HALF
xq1a1 fa in ea1 vss npn13G2 Nx=1  ; 50 uA, two repeated instances halve rb noise and area mismatch
xq1a2 fa in ea2 vss npn13G2 Nx=1
xrea1 ea1 tail vss rsil w=0.5u l=42u  ; 600 ohm, 30 mV at 50 uA, lowers IM2 and gain spread
xrea2 ea2 tail vss rsil w=0.5u l=42u

* REFERENCE HALF
xq1b1 fb vcm eb1 vss npn13G2 Nx=1
xq1b2 fb vcm eb2 vss npn13G2 Nx=1
xreb1 eb1 tail vss rsil w=0.5u l=42u
xreb2 eb2 tail vss rsil w=0.5u l=42u

* BALANCE
xcbal in tail cap_cmim w=1.6u l=1.6u  ; about 2 Cbc of Q1a, opposite-side placement

* WIRE LOAD ESTIMATES
cest_in in vss 4f
cest_tail tail vss 4f
cest_fa fa vss 3f
cest_fb fb vss 3f
cest_ea1 ea1 vss 0.5f
cest_ea2 ea2 vss 0.5f
cest_eb1 eb1 vss 0.5f
cest_eb2 eb2 vss 0.5f
.ends oro_pair
