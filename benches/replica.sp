* krespur replica-bias loop gain, opened at the amplifier input
xcore up upb dn dnb out hold ibias en preset rep sense vdd 0 cp_core
xlf out hold vctrl 0 lf
cvco vctrl 0 0.2p

vsup vdd 0 dc {vdd}
iref ibias 0 dc 20u
ven en_s 0 dc {vdd}
ren en_s en 100
vpre pre_s 0 dc 0
rpre pre_s preset 100
vup up_s 0 dc 0
rup up_s up 100
vupb upb_s 0 dc {vdd}
rupb upb_s upb 100
vdn dn_s 0 dc 0
rdn dn_s dn 100
vdnb dnb_s 0 dc {vdd}
rdnb dnb_s dnb 100
rout out held 50
vout held 0 dc 0.525

* closed-loop copy, the pump as drawn
xclosed up upb dn dnb out_closed hold_closed ibias_closed en preset vdd 0 cp
iref_closed ibias_closed 0 dc 20u
rout_closed out_closed held 50

* loop break: dc closed through the inductor, ac injected through the capacitor
lbreak rep sense 1k
cbreak sense inject 1
vinject inject 0 dc 0 ac 1

.control
save v(rep) v(sense)
let pm = vector(3)
let ugf = vector(3)
let index = 0
foreach level 0.3 0.525 0.75
  alter vout dc = $level
  ac dec 40 1k 1g
  let loop = -v(rep) / v(sense)
  let gain_db = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac f_unity when gain_db=0 fall=1
  meas ac phase_unity find phase at=f_unity
  meas ac gain_low_db find gain_db at=1k
  let pm[index] = 180 + phase_unity
  let ugf[index] = f_unity
  let index = index + 1
end
let pm_deg = vecmin(pm)
let ugf_mhz = vecmin(ugf) / 1e6
let pm_300mv_deg = pm[0]
let pm_525mv_deg = pm[1]
let pm_750mv_deg = pm[2]
let ugf_max_mhz = vecmax(ugf) / 1e6
print pm_deg ugf_mhz pm_300mv_deg pm_525mv_deg pm_750mv_deg ugf_max_mhz
.endc
