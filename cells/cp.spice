* krespur charge pump: the devices of cp_core with the replica amplifier closed

.subckt cp up upb dn dnb out hold ibias en preset vdd vss
xcore up upb dn dnb out hold ibias en preset rep rep vdd vss cp_core
.ends cp
