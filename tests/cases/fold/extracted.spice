* top, as Magic writes it: one device a finger, a shorted dummy and wiring
.subckt top in out vdd vss
X0 out in vdd vdd sg13_lv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X1 out in vss vss sg13_lv_nmos ad=1.0p pd=4u as=2.0p ps=8u w=10u l=0.5u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=3.0p pd=12u as=4.0p ps=16u w=10u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.5u pre_layout=0
X4 xleaf_mid out vss rppd l=10u w=1u b=0
X5 xleaf_mid vss cap_cmim l=10u w=10u
X6 xleaf_mid vss cap_cmim l=10u w=10u
Cw0 xleaf_mid vss 1.5e-15
Cw1 in out 2e-16
Cw2 in net_5_5 1e-16
Rfloat0 net_5_5 0 1e15
.ends top
