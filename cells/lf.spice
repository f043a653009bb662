* krespur loop filter: series RC, then passive twin-T notch at 25 MHz

.subckt lf in cap out vss

* series RC: zero at 260 kHz
xr in cap vss rppd w=2u l=52.34u b=0              ; 6.8 kohm, 2 um wide for 1/f and matching
xc cap vss cap_cmim w=61.17u l=61.17u m=16        ; 90 pF, 16 units of 5.6 pF, bottom plate on vss

* twin-T, resistive arm: Rn, Rn, 2Cn to ground
xrn1 in mr vss rppd w=2u l=65.42u b=0             ; Rn 8.49 kohm unit
xrn2 mr out vss rppd w=2u l=65.42u b=0            ; Rn unit
xcn2a mr vss cap_cmim w=22.31u l=22.31u           ; 2Cn as two Cn units, interleaved with the arm's Cn
xcn2b mr vss cap_cmim w=22.31u l=22.31u

* twin-T, capacitive arm: Cn, Cn, Rn/2 to ground
xcn1 in mc cap_cmim w=22.31u l=22.31u             ; Cn 0.75 pF unit, f_notch = 1/(2 pi Rn Cn)
xcn2 mc out cap_cmim w=22.31u l=22.31u
xrh1 mc vss vss rppd w=2u l=65.42u b=0            ; Rn/2 as two Rn units in parallel
xrh2 mc vss vss rppd w=2u l=65.42u b=0

.ends lf
