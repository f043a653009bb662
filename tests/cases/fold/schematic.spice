* two-level cell for the folding tests

.subckt leaf a b vdd vss
xn a b vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xr a mid vss rppd w=1u l=10u b=0
xc mid vss cap_cmim w=10u l=10u m=2
.ends leaf

.subckt top in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=10u l=0.13u
xleaf out in vdd vss leaf
.ends top
