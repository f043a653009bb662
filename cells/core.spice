* krespur core: detector, pump and loop filter, drawn as one cell

.subckt core ref_in fb en preset ibias vctrl refb vdd vss
xpfd ref_in fb en preset up upb dn dnb refb vdd vss pfd
xcp up upb dn dnb cp_out hold ibias en preset vdd vss cp
xlf cp_out hold vctrl vss lf
.ends core
