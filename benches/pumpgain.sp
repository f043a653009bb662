* krespur pump gain: charge per reference period against the feedback offset
xpfd ref_in fb en 0 up upb dn dnb refb vdd 0 pfd
xcp up upb dn dnb cp_out hold ibias en preset vdd 0 cp
vsense cp_out lf_in dc 0
xlf lf_in hold vctrl 0 lf
cvco vctrl 0 0.2p
crefb refb 0 5f

vsup vdd 0 dc {vdd}
iref ibias 0 dc 20u
ven en_s 0 dc {vdd}
ren en_s en 100
vpre pre_s 0 dc 0
rpre pre_s preset 100

* reference through 50 ohm
vref ref_s 0 pulse(0 {vdd} 10.0n 1n 1n 19n 40.0n)
rref ref_s ref_in 50

* feedback from -300 to +300 ps in 10 ps steps, two periods each, 50 ps edges
vfb fb_s 0 pwl(
+ 0 0 10.1750n 0 10.2250n {vdd} 30.1750n {vdd} 30.2250n 0 50.1750n 0 50.2250n {vdd} 70.1750n {vdd}
+ 70.2250n 0 90.1750n 0 90.2250n {vdd} 110.1750n {vdd} 110.2250n 0 130.1750n 0 130.2250n {vdd}
+ 150.1750n {vdd} 150.2250n 0 170.1850n 0 170.2350n {vdd} 190.1850n {vdd} 190.2350n 0 210.1850n 0
+ 210.2350n {vdd} 230.1850n {vdd} 230.2350n 0 250.1950n 0 250.2450n {vdd} 270.1950n {vdd} 270.2450n 0
+ 290.1950n 0 290.2450n {vdd} 310.1950n {vdd} 310.2450n 0 330.2050n 0 330.2550n {vdd} 350.2050n {vdd}
+ 350.2550n 0 370.2050n 0 370.2550n {vdd} 390.2050n {vdd} 390.2550n 0 410.2150n 0 410.2650n {vdd}
+ 430.2150n {vdd} 430.2650n 0 450.2150n 0 450.2650n {vdd} 470.2150n {vdd} 470.2650n 0 490.2250n 0
+ 490.2750n {vdd} 510.2250n {vdd} 510.2750n 0 530.2250n 0 530.2750n {vdd} 550.2250n {vdd} 550.2750n 0
+ 570.2350n 0 570.2850n {vdd} 590.2350n {vdd} 590.2850n 0 610.2350n 0 610.2850n {vdd} 630.2350n {vdd}
+ 630.2850n 0 650.2450n 0 650.2950n {vdd} 670.2450n {vdd} 670.2950n 0 690.2450n 0 690.2950n {vdd}
+ 710.2450n {vdd} 710.2950n 0 730.2550n 0 730.3050n {vdd} 750.2550n {vdd} 750.3050n 0 770.2550n 0
+ 770.3050n {vdd} 790.2550n {vdd} 790.3050n 0 810.2650n 0 810.3150n {vdd} 830.2650n {vdd} 830.3150n 0
+ 850.2650n 0 850.3150n {vdd} 870.2650n {vdd} 870.3150n 0 890.2750n 0 890.3250n {vdd} 910.2750n {vdd}
+ 910.3250n 0 930.2750n 0 930.3250n {vdd} 950.2750n {vdd} 950.3250n 0 970.2850n 0 970.3350n {vdd}
+ 990.2850n {vdd} 990.3350n 0 1010.2850n 0 1010.3350n {vdd} 1030.2850n {vdd} 1030.3350n 0
+ 1050.2950n 0 1050.3450n {vdd} 1070.2950n {vdd} 1070.3450n 0 1090.2950n 0 1090.3450n {vdd}
+ 1110.2950n {vdd} 1110.3450n 0 1130.3050n 0 1130.3550n {vdd} 1150.3050n {vdd} 1150.3550n 0
+ 1170.3050n 0 1170.3550n {vdd} 1190.3050n {vdd} 1190.3550n 0 1210.3150n 0 1210.3650n {vdd}
+ 1230.3150n {vdd} 1230.3650n 0 1250.3150n 0 1250.3650n {vdd} 1270.3150n {vdd} 1270.3650n 0
+ 1290.3250n 0 1290.3750n {vdd} 1310.3250n {vdd} 1310.3750n 0 1330.3250n 0 1330.3750n {vdd}
+ 1350.3250n {vdd} 1350.3750n 0 1370.3350n 0 1370.3850n {vdd} 1390.3350n {vdd} 1390.3850n 0
+ 1410.3350n 0 1410.3850n {vdd} 1430.3350n {vdd} 1430.3850n 0 1450.3450n 0 1450.3950n {vdd}
+ 1470.3450n {vdd} 1470.3950n 0 1490.3450n 0 1490.3950n {vdd} 1510.3450n {vdd} 1510.3950n 0
+ 1530.3550n 0 1530.4050n {vdd} 1550.3550n {vdd} 1550.4050n 0 1570.3550n 0 1570.4050n {vdd}
+ 1590.3550n {vdd} 1590.4050n 0 1610.3650n 0 1610.4150n {vdd} 1630.3650n {vdd} 1630.4150n 0
+ 1650.3650n 0 1650.4150n {vdd} 1670.3650n {vdd} 1670.4150n 0 1690.3750n 0 1690.4250n {vdd}
+ 1710.3750n {vdd} 1710.4250n 0 1730.3750n 0 1730.4250n {vdd} 1750.3750n {vdd} 1750.4250n 0
+ 1770.3850n 0 1770.4350n {vdd} 1790.3850n {vdd} 1790.4350n 0 1810.3850n 0 1810.4350n {vdd}
+ 1830.3850n {vdd} 1830.4350n 0 1850.3950n 0 1850.4450n {vdd} 1870.3950n {vdd} 1870.4450n 0
+ 1890.3950n 0 1890.4450n {vdd} 1910.3950n {vdd} 1910.4450n 0 1930.4050n 0 1930.4550n {vdd}
+ 1950.4050n {vdd} 1950.4550n 0 1970.4050n 0 1970.4550n {vdd} 1990.4050n {vdd} 1990.4550n 0
+ 2010.4150n 0 2010.4650n {vdd} 2030.4150n {vdd} 2030.4650n 0 2050.4150n 0 2050.4650n {vdd}
+ 2070.4150n {vdd} 2070.4650n 0 2090.4250n 0 2090.4750n {vdd} 2110.4250n {vdd} 2110.4750n 0
+ 2130.4250n 0 2130.4750n {vdd} 2150.4250n {vdd} 2150.4750n 0 2170.4350n 0 2170.4850n {vdd}
+ 2190.4350n {vdd} 2190.4850n 0 2210.4350n 0 2210.4850n {vdd} 2230.4350n {vdd} 2230.4850n 0
+ 2250.4450n 0 2250.4950n {vdd} 2270.4450n {vdd} 2270.4950n 0 2290.4450n 0 2290.4950n {vdd}
+ 2310.4450n {vdd} 2310.4950n 0 2330.4550n 0 2330.5050n {vdd} 2350.4550n {vdd} 2350.5050n 0
+ 2370.4550n 0 2370.5050n {vdd} 2390.4550n {vdd} 2390.5050n 0 2410.4650n 0 2410.5150n {vdd}
+ 2430.4650n {vdd} 2430.5150n 0 2450.4650n 0 2450.5150n {vdd} 2470.4650n {vdd} 2470.5150n 0
+ 2490.4750n 0 2490.5250n {vdd} 2510.4750n {vdd} 2510.5250n 0 2530.4750n 0 2530.5250n {vdd}
+ 2550.4750n {vdd} 2550.5250n 0 2570.4850n 0 2570.5350n {vdd} 2590.4850n {vdd} 2590.5350n 0
+ 2610.4850n 0 2610.5350n {vdd} 2630.4850n {vdd} 2630.5350n 0 2650.4950n 0 2650.5450n {vdd}
+ 2670.4950n {vdd} 2670.5450n 0 2690.4950n 0 2690.5450n {vdd} 2710.4950n {vdd} 2710.5450n 0
+ 2730.5050n 0 2730.5550n {vdd} 2750.5050n {vdd} 2750.5550n 0 2770.5050n 0 2770.5550n {vdd}
+ 2790.5050n {vdd} 2790.5550n 0 2810.5150n 0 2810.5650n {vdd} 2830.5150n {vdd} 2830.5650n 0
+ 2850.5150n 0 2850.5650n {vdd} 2870.5150n {vdd} 2870.5650n 0 2890.5250n 0 2890.5750n {vdd}
+ 2910.5250n {vdd} 2910.5750n 0 2930.5250n 0 2930.5750n {vdd} 2950.5250n {vdd} 2950.5750n 0
+ 2970.5350n 0 2970.5850n {vdd} 2990.5350n {vdd} 2990.5850n 0 3010.5350n 0 3010.5850n {vdd}
+ 3030.5350n {vdd} 3030.5850n 0 3050.5450n 0 3050.5950n {vdd} 3070.5450n {vdd} 3070.5950n 0
+ 3090.5450n 0 3090.5950n {vdd} 3110.5450n {vdd} 3110.5950n 0 3130.5550n 0 3130.6050n {vdd}
+ 3150.5550n {vdd} 3150.6050n 0 3170.5550n 0 3170.6050n {vdd} 3190.5550n {vdd} 3190.6050n 0
+ 3210.5650n 0 3210.6150n {vdd} 3230.5650n {vdd} 3230.6150n 0 3250.5650n 0 3250.6150n {vdd}
+ 3270.5650n {vdd} 3270.6150n 0 3290.5750n 0 3290.6250n {vdd} 3310.5750n {vdd} 3310.6250n 0
+ 3330.5750n 0 3330.6250n {vdd} 3350.5750n {vdd} 3350.6250n 0 3370.5850n 0 3370.6350n {vdd}
+ 3390.5850n {vdd} 3390.6350n 0 3410.5850n 0 3410.6350n {vdd} 3430.5850n {vdd} 3430.6350n 0
+ 3450.5950n 0 3450.6450n {vdd} 3470.5950n {vdd} 3470.6450n 0 3490.5950n 0 3490.6450n {vdd}
+ 3510.5950n {vdd} 3510.6450n 0 3530.6050n 0 3530.6550n {vdd} 3550.6050n {vdd} 3550.6550n 0
+ 3570.6050n 0 3570.6550n {vdd} 3590.6050n {vdd} 3590.6550n 0 3610.6150n 0 3610.6650n {vdd}
+ 3630.6150n {vdd} 3630.6650n 0 3650.6150n 0 3650.6650n {vdd} 3670.6150n {vdd} 3670.6650n 0
+ 3690.6250n 0 3690.6750n {vdd} 3710.6250n {vdd} 3710.6750n 0 3730.6250n 0 3730.6750n {vdd}
+ 3750.6250n {vdd} 3750.6750n 0 3770.6350n 0 3770.6850n {vdd} 3790.6350n {vdd} 3790.6850n 0
+ 3810.6350n 0 3810.6850n {vdd} 3830.6350n {vdd} 3830.6850n 0 3850.6450n 0 3850.6950n {vdd}
+ 3870.6450n {vdd} 3870.6950n 0 3890.6450n 0 3890.6950n {vdd} 3910.6450n {vdd} 3910.6950n 0
+ 3930.6550n 0 3930.7050n {vdd} 3950.6550n {vdd} 3950.7050n 0 3970.6550n 0 3970.7050n {vdd}
+ 3990.6550n {vdd} 3990.7050n 0 4010.6650n 0 4010.7150n {vdd} 4030.6650n {vdd} 4030.7150n 0
+ 4050.6650n 0 4050.7150n {vdd} 4070.6650n {vdd} 4070.7150n 0 4090.6750n 0 4090.7250n {vdd}
+ 4110.6750n {vdd} 4110.7250n 0 4130.6750n 0 4130.7250n {vdd} 4150.6750n {vdd} 4150.7250n 0
+ 4170.6850n 0 4170.7350n {vdd} 4190.6850n {vdd} 4190.7350n 0 4210.6850n 0 4210.7350n {vdd}
+ 4230.6850n {vdd} 4230.7350n 0 4250.6950n 0 4250.7450n {vdd} 4270.6950n {vdd} 4270.7450n 0
+ 4290.6950n 0 4290.7450n {vdd} 4310.6950n {vdd} 4310.7450n 0 4330.7050n 0 4330.7550n {vdd}
+ 4350.7050n {vdd} 4350.7550n 0 4370.7050n 0 4370.7550n {vdd} 4390.7050n {vdd} 4390.7550n 0
+ 4410.7150n 0 4410.7650n {vdd} 4430.7150n {vdd} 4430.7650n 0 4450.7150n 0 4450.7650n {vdd}
+ 4470.7150n {vdd} 4470.7650n 0 4490.7250n 0 4490.7750n {vdd} 4510.7250n {vdd} 4510.7750n 0
+ 4530.7250n 0 4530.7750n {vdd} 4550.7250n {vdd} 4550.7750n 0 4570.7350n 0 4570.7850n {vdd}
+ 4590.7350n {vdd} 4590.7850n 0 4610.7350n 0 4610.7850n {vdd} 4630.7350n {vdd} 4630.7850n 0
+ 4650.7450n 0 4650.7950n {vdd} 4670.7450n {vdd} 4670.7950n 0 4690.7450n 0 4690.7950n {vdd}
+ 4710.7450n {vdd} 4710.7950n 0 4730.7550n 0 4730.8050n {vdd} 4750.7550n {vdd} 4750.8050n 0
+ 4770.7550n 0 4770.8050n {vdd} 4790.7550n {vdd} 4790.8050n 0 4810.7650n 0 4810.8150n {vdd}
+ 4830.7650n {vdd} 4830.8150n 0 4850.7650n 0 4850.8150n {vdd} 4870.7650n {vdd} 4870.8150n 0
+ 4890.7750n 0 4890.8250n {vdd} 4910.7750n {vdd} 4910.8250n 0 4930.7750n 0 4930.8250n {vdd}
+ 4950.7750n {vdd} 4950.8250n 0)
rfb fb_s fb 50

.ic v(hold)=0.525 v(cp_out)=0.525 v(lf_in)=0.525 v(vctrl)=0.525 v(xlf.mr)=0.525 v(xlf.mc)=0
.options method=gear

.control
save i(vsense) v(xcp.xcore.vbp) v(xcp.xcore.vbn)
tran 20p 4965.0n 0 100p

* charge in the second period of each step
let charge = vector(61)
let index = 0
while index < 61
  let t1 = (10.0 + (2 + 2 * index + 1) * 40.0 - 10) * 1e-9
  let t2 = t1 + 40.0e-9
  meas tran q_step integ i(vsense) from=$&t1 to=$&t2
  let charge[index] = q_step
  let index = index + 1
end

* local slope over +-30 ps, against 30 uA
let slope_error = vector(61 - 6)
let index = 3
while index < 61 - 3
  let sum_xy = 0
  let span = -3
  while span <= 3
    let sum_xy = sum_xy + span * charge[index + span]
    let span = span + 1
  end
  let slope = sum_xy / 28 / 10e-12
  let slope_error[index - 3] = abs(slope / 30e-6 - 1) * 100
  let index = index + 1
end
let pumpgain_slope_error_pct = vecmax(slope_error)

* adjacent steps closer than half of 30 uA x 10 ps, within +-100 ps
let pumpgain_flat_steps = 0
let index = 20
while index < 40
  if abs(charge[index + 1] - charge[index]) < 0.15e-15
    let pumpgain_flat_steps = pumpgain_flat_steps + 1
  end
  let index = index + 1
end
let pumpgain_q0_fc = charge[30] * 1e15
let pumpgain_q_minus300_fc = charge[0] * 1e15
let pumpgain_q_plus300_fc = charge[60] * 1e15
let pumpgain_q0_abs_fc = abs(pumpgain_q0_fc)
print pumpgain_slope_error_pct pumpgain_flat_steps pumpgain_q0_fc pumpgain_q0_abs_fc pumpgain_q_minus300_fc pumpgain_q_plus300_fc

* bias line excursions, peak to peak over the measured periods
meas tran vbp_max max v(xcp.xcore.vbp) from=90n to=4965n
meas tran vbp_min min v(xcp.xcore.vbp) from=90n to=4965n
meas tran vbn_max max v(xcp.xcore.vbn) from=90n to=4965n
meas tran vbn_min min v(xcp.xcore.vbn) from=90n to=4965n
let pumpgain_vbp_excursion_mv = (vbp_max - vbp_min) * 1000
let pumpgain_vbn_excursion_mv = (vbn_max - vbn_min) * 1000
print pumpgain_vbp_excursion_mv pumpgain_vbn_excursion_mv
.endc
