* krespur charge pump, up and down currents against the output level
xcp up upb dn dnb out hold ibias en preset vdd 0 cp
xlf out hold vctrl 0 lf
cvco vctrl 0 0.2p

vsup vdd 0 dc {vdd}
iref ibias 0 dc 20u

* logic levels through 100 ohm, dc for the sweeps and one pulse each for the turn-on
ven en_s 0 dc {vdd}
ren en_s en 100
vpre pre_s 0 dc 0
rpre pre_s preset 100
vup up_s 0 dc {vdd} pulse(0 {vdd} 2n 50p 50p 4n 20n)
rup up_s up 100
vupb upb_s 0 dc 0 pulse({vdd} 0 2n 50p 50p 4n 20n)
rupb upb_s upb 100
vdn dn_s 0 dc 0 pulse(0 {vdd} 10n 50p 50p 4n 20n)
rdn dn_s dn 100
vdnb dnb_s 0 dc {vdd} pulse({vdd} 0 10n 50p 50p 4n 20n)
rdnb dnb_s dnb 100

* output held through 50 ohm
rout out held 50
vout held 0 dc 0.525

.control
save vout#branch v(out) v(vdd) v(up) v(dn)
+ @n.xcp.xcore.xup_src.nsg13_lv_pmos[vds] @n.xcp.xcore.xup_src.nsg13_lv_pmos[vdss]
+ @n.xcp.xcore.xup_cas.nsg13_lv_pmos[vds] @n.xcp.xcore.xup_cas.nsg13_lv_pmos[vdss]
+ @n.xcp.xcore.xdn_src.nsg13_lv_nmos[vds] @n.xcp.xcore.xdn_src.nsg13_lv_nmos[vdss]
+ @n.xcp.xcore.xdn_cas.nsg13_lv_nmos[vds] @n.xcp.xcore.xdn_cas.nsg13_lv_nmos[vdss]
+ @n.xcp.xcore.xup_src.nsg13_lv_pmos[ids] @n.xcp.xcore.xdn_src.nsg13_lv_nmos[ids]
+ v(xcp.xcore.vclamp_up) v(xcp.xcore.vclamp_dn)

op
let supply = v(vdd)
set supplyv = "$&supply"
let half_supply = supply / 2
set halfvdd = "$&half_supply"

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

* off-state levels and what the off source still passes, at 0.525 V
let level_up_mv = (dc1.v(vdd)[3] - dc1.v(xcp.xcore.vclamp_up)[3]) * 1000
let level_dn_mv = dc1.v(xcp.xcore.vclamp_dn)[3] * 1000
let leak_dn_pct = dc1.@n.xcp.xcore.xdn_src.nsg13_lv_nmos[ids][3] / dc1.iup[3] * 100
let leak_up_pct = abs(@n.xcp.xcore.xup_src.nsg13_lv_pmos[ids][3]) / idn[3] * 100
print level_up_mv level_dn_mv leak_up_pct leak_dn_pct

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

* current-setting devices only
let margin = vector(2)
let margin[0] = headroom_up_src_mv
let margin[1] = headroom_dn_src_mv
let cp_source_margin_mv = vecmin(margin)
print cp_source_margin_mv

* output current within 40 mV of each end, down then up
dc vout 0.26 0.34 0.01
let idn_low = -i(vout)
dc vout 0.71 0.79 0.01
let idn_high = -i(vout)
alter vup dc = $supplyv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $supplyv
dc vout 0.26 0.34 0.01
let iup_low = i(vout)
dc vout 0.71 0.79 0.01
let iup_high = i(vout)
let flat = vector(4)
let flat[0] = vecmax(abs(dc3.idn_low - dc3.idn_low[4])) / dc3.idn_low[4] * 100
let flat[1] = vecmax(abs(dc4.idn_high - dc4.idn_high[4])) / dc4.idn_high[4] * 100
let flat[2] = vecmax(abs(dc5.iup_low - dc5.iup_low[4])) / dc5.iup_low[4] * 100
let flat[3] = vecmax(abs(iup_high - iup_high[4])) / iup_high[4] * 100
let flat_dn_300mv_pct = flat[0]
let flat_dn_750mv_pct = flat[1]
let flat_up_300mv_pct = flat[2]
let flat_up_750mv_pct = flat[3]
let cp_flat_pct = vecmax(flat)
print flat_dn_300mv_pct flat_dn_750mv_pct flat_up_300mv_pct flat_up_750mv_pct cp_flat_pct

* turn-on, switch edge to half of the dc current at 0.525 V
alter vout dc = 0.525
let half_up = dc1.iup[3] / 2
let half_dn = -dc2.idn[3] / 2
set halfup = "$&half_up"
set halfdn = "$&half_dn"
tran 5p 16n
meas tran up_edge when v(up)=$halfvdd rise=1
meas tran up_half when i(vout)=$halfup rise=1
meas tran dn_edge when v(dn)=$halfvdd rise=1
meas tran dn_half when i(vout)=$halfdn fall=1 from=9n
let cp_turn_on_up_ps = (up_half - up_edge) * 1e12
let cp_turn_on_dn_ps = (dn_half - dn_edge) * 1e12
print cp_turn_on_up_ps cp_turn_on_dn_ps
.endc
