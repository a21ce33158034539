* two levels, one inner HBT net and a port mapped to ground
.subckt leaf c b vss
xq c b e vss npn13G2 Nx=1
xr e vss vss rppd w=1u l=2u
cest_e e vss 1f
.ends leaf
.subckt top a b vss
xleaf a mid vss leaf
xbias mid b vss leaf
.ends top
