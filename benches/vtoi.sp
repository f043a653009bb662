* krespur vco V-to-I transfer, read from the starving-bias diode

xvco vctrl band0 band1 en ck ck_out vdd vss vco
xpresc ck en ck2 vdd vss presc
cck2 ck2 vss 5f
cck_out ck_out vss 10f

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vb0 band0 0 {vdd}
vb1 band1 0 {vdd}
vctl vctrl 0 0.3

* the ring's only dc state is its metastable point, so each point is the
* operating point of a transient with the ring nodes held by .ic
.ic v(xvco.r0)=0 v(xvco.r1)={vdd} v(xvco.r2)=0 v(xvco.r3)={vdd} v(xvco.r4)=0

* floating dynamic nodes of the prescaler at -40 C
.option rshunt=1e12

.control
save v(vdd) @n.xvco.xmpd.nsg13_lv_pmos[ids]
setplot const
let vddv = 0
let points = 0
tran 1p 2p
let const.vddv = v(vdd)[0]
let const.points = floor((v(vdd)[0] - 0.2) / 0.01 + 1e-6) + 1
destroy all
setplot const
let volts = vector(points) * 0.01 + 0.2
let iout = vector(points) * 0

* sweep
let k = 0
while k < points
  let level = volts[k]
  alter vctl dc = $&level
  tran 1p 2p
  let const.iout[k] = @n.xvco.xmpd.nsg13_lv_pmos[ids][0] * 1e6
  destroy all
  let k = k + 1
end

* incremental gain over 0.3 to 0.75 V, central differences
setplot const
let k = 10
let vtoi_min_gain_ua_per_v = 1e9
while k < 56
  let slope = (iout[k + 1] - iout[k - 1]) / 0.02
  if slope < vtoi_min_gain_ua_per_v
    let vtoi_min_gain_ua_per_v = slope
  end
  let k = k + 1
end
let vtoi_i030_ua = iout[10]
let vtoi_i075_ua = iout[55]
let vtoi_ivdd_ua = iout[points - 1]
echo "vtoi_min_gain_ua_per_v = $&vtoi_min_gain_ua_per_v"
echo "vtoi_i030_ua = $&vtoi_i030_ua"
echo "vtoi_i075_ua = $&vtoi_i075_ua"
echo "vtoi_ivdd_ua = $&vtoi_ivdd_ua"
.endc
