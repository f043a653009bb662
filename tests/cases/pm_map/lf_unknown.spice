* lf with a device that the map has no value for
.subckt lf in cap out vss
xr in cap vss rppd w=2u l=52.34u b=0
xc cap vss cap_cmim w=61.17u l=61.17u m=16
xrn1 in mr vss rppd w=2u l=65.42u b=0
xrn2 mr out vss rppd w=2u l=65.42u b=0
xcn2a mr vss cap_cmim w=22.31u l=22.31u
xcn2b mr vss cap_cmim w=22.31u l=22.31u
xcn1 in mc cap_cmim w=22.31u l=22.31u
xcn2 mc out cap_cmim w=22.31u l=22.31u
xrh1 mc vss vss rhigh w=2u l=10u b=0
.ends lf
