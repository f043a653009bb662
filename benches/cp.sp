* krespur charge pump, up and down currents against the output level
xcp up upb dn dnb out hold ibias en preset vdd 0 cp
xlf out hold vctrl 0 lf
cvco vctrl 0 0.2p

vsup vdd 0 dc {vdd}
iref ibias 0 dc 20u

* logic levels through 100 ohm
ven en_s 0 dc {vdd}
ren en_s en 100
vpre pre_s 0 dc 0
rpre pre_s preset 100
vup up_s 0 dc {vdd}
rup up_s up 100
vupb upb_s 0 dc 0
rupb upb_s upb 100
vdn dn_s 0 dc 0
rdn dn_s dn 100
vdnb dnb_s 0 dc {vdd}
rdnb dnb_s dnb 100

* output held through 50 ohm
rout out held 50
vout held 0 dc 0.525

.control
save vout#branch v(out) v(vdd)
+ @n.xcp.xcore.xup_src.nsg13_lv_pmos[vds] @n.xcp.xcore.xup_src.nsg13_lv_pmos[vdss]
+ @n.xcp.xcore.xup_cas.nsg13_lv_pmos[vds] @n.xcp.xcore.xup_cas.nsg13_lv_pmos[vdss]
+ @n.xcp.xcore.xdn_src.nsg13_lv_nmos[vds] @n.xcp.xcore.xdn_src.nsg13_lv_nmos[vdss]
+ @n.xcp.xcore.xdn_cas.nsg13_lv_nmos[vds] @n.xcp.xcore.xdn_cas.nsg13_lv_nmos[vdss]

op
let supply = v(vdd)
set supplyv = "$&supply"

* up on
dc vout 0.3 0.75 0.075
let iup = i(vout)
let hus = abs(@n.xcp.xcore.xup_src.nsg13_lv_pmos[vds]) - abs(@n.xcp.xcore.xup_src.nsg13_lv_pmos[vdss])
let huc = abs(@n.xcp.xcore.xup_cas.nsg13_lv_pmos[vds]) - abs(@n.xcp.xcore.xup_cas.nsg13_lv_pmos[vdss])

* down on
alter vup dc = 0
alter vupb dc = $supplyv
alter vdn dc = $supplyv
alter vdnb dc = 0
dc vout 0.3 0.75 0.075
let idn = -i(vout)
let hds = @n.xcp.xcore.xdn_src.nsg13_lv_nmos[vds] - @n.xcp.xcore.xdn_src.nsg13_lv_nmos[vdss]
let hdc = @n.xcp.xcore.xdn_cas.nsg13_lv_nmos[vds] - @n.xcp.xcore.xdn_cas.nsg13_lv_nmos[vdss]

let error = (dc1.iup - idn) / ((dc1.iup + idn) / 2) * 100
let mismatch_pct = vecmax(abs(error))
let iup_ua = dc1.iup[3] * 1e6
let idn_ua = idn[3] * 1e6
print mismatch_pct iup_ua idn_ua
let cp_systematic_300mv_pct = error[0]
let cp_systematic_375mv_pct = error[1]
let cp_systematic_450mv_pct = error[2]
let cp_systematic_525mv_pct = error[3]
let cp_systematic_600mv_pct = error[4]
let cp_systematic_675mv_pct = error[5]
let cp_systematic_750mv_pct = error[6]
print cp_systematic_300mv_pct cp_systematic_375mv_pct cp_systematic_450mv_pct cp_systematic_525mv_pct
print cp_systematic_600mv_pct cp_systematic_675mv_pct cp_systematic_750mv_pct

let headroom_up_src_mv = vecmin(dc1.hus) * 1000
let headroom_up_cas_mv = vecmin(dc1.huc) * 1000
let headroom_dn_src_mv = vecmin(hds) * 1000
let headroom_dn_cas_mv = vecmin(hdc) * 1000
let headroom = vector(4)
let headroom[0] = headroom_up_src_mv
let headroom[1] = headroom_up_cas_mv
let headroom[2] = headroom_dn_src_mv
let headroom[3] = headroom_dn_cas_mv
let cp_headroom_min_mv = vecmin(headroom)
print headroom_up_src_mv headroom_up_cas_mv headroom_dn_src_mv headroom_dn_cas_mv cp_headroom_min_mv
.endc
