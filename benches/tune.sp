* krespur vco tuning: every band word at 0.3, 0.45, 0.6, 0.75 V and vdd

xvco vctrl band0 band1 en ck ck_out vdd vss vco
xpresc ck en ck2 vdd vss presc
cck2 ck2 vss 5f
xbuf clk ck_out vddbuf vss sg13g2_buf_8
cload clk vss 100f

vdd vdd 0 {vdd}
vss vss 0 0
vddbuf vddbuf 0 {vdd}
ven en 0 {vdd}
vb0 band0 0 0
vb1 band1 0 0
vctl ctl 0 0.3
rctl ctl vctrl 5k

* ring kick, released after the operating point
.ic v(xvco.r0)=0 v(xvco.r1)={vdd} v(xvco.r2)=0 v(xvco.r3)={vdd} v(xvco.r4)=0

* the prescaler's dynamic nodes float at the operating point, which at -40 C
* leaves the matrix nearly singular; 1 Tohm to ground settles it
.option method=gear rshunt=1e12

.control
save v(clk) i(vdd) v(vdd)
setplot const
let vddv = 0
let half = 0
let stop = 0
let f030 = vector(4)
let f075 = vector(4)
let f_high = 0
let f_low = 0
tran 1p 2p
let const.vddv = v(vdd)[0]
let const.half = v(vdd)[0] / 2
destroy all

* 16 periods after 8 ns, with the run long enough for each band's slowest corner
foreach band 0 1 2 3
  let bit1 = floor($band / 2)
  let bit0 = $band - 2 * bit1
  let level0 = bit0 * vddv
  let level1 = bit1 * vddv
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  let const.stop = 62n - 7n * $band

  alter vctl dc = 0.3
  tran 10p $&stop
  meas tran ta when v(clk)=$&half rise=1 td=8n
  meas tran tb when v(clk)=$&half rise=17 td=8n
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let f = 16 / (tb - ta) / 1e6
  let i = -idd * 1e3
  let const.f030[$band] = f
  echo "f_b{$band}_030_mhz = $&f"
  echo "i_b{$band}_030_ma = $&i"
  destroy all

  alter vctl dc = 0.45
  tran 10p $&stop
  meas tran ta when v(clk)=$&half rise=1 td=8n
  meas tran tb when v(clk)=$&half rise=17 td=8n
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let f = 16 / (tb - ta) / 1e6
  let i = -idd * 1e3
  echo "f_b{$band}_045_mhz = $&f"
  echo "i_b{$band}_045_ma = $&i"
  destroy all

  alter vctl dc = 0.6
  tran 10p $&stop
  meas tran ta when v(clk)=$&half rise=1 td=8n
  meas tran tb when v(clk)=$&half rise=17 td=8n
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let f = 16 / (tb - ta) / 1e6
  let i = -idd * 1e3
  echo "f_b{$band}_060_mhz = $&f"
  echo "i_b{$band}_060_ma = $&i"
  destroy all

  alter vctl dc = 0.75
  tran 10p $&stop
  meas tran ta when v(clk)=$&half rise=1 td=8n
  meas tran tb when v(clk)=$&half rise=17 td=8n
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let f = 16 / (tb - ta) / 1e6
  let i = -idd * 1e3
  let const.f075[$band] = f
  echo "f_b{$band}_075_mhz = $&f"
  echo "i_b{$band}_075_ma = $&i"
  destroy all

  alter vctl dc = $&vddv
  tran 10p $&stop
  meas tran ta when v(clk)=$&half rise=1 td=8n
  meas tran tb when v(clk)=$&half rise=17 td=8n
  meas tran idd avg i(vdd) from=$&ta to=$&tb
  let f = 16 / (tb - ta) / 1e6
  let i = -idd * 1e3
  echo "f_b{$band}_vdd_mhz = $&f"
  echo "i_b{$band}_vdd_ma = $&i"
  destroy all
end

* reach: the best band's margin on its nearer side
let low = 580 - f030
let high = f075 - 580
let k = 0
while k < 4
  if high[k] < low[k]
    let low[k] = high[k]
  end
  let k = k + 1
end
let reach_580_mhz = vecmax(low)
let low = 920 - f030
let high = f075 - 920
let k = 0
while k < 4
  if high[k] < low[k]
    let low[k] = high[k]
  end
  let k = k + 1
end
let reach_920_mhz = vecmax(low)
echo "reach_580_mhz = $&reach_580_mhz"
echo "reach_920_mhz = $&reach_920_mhz"

* supply pushing in the band that holds 800 MHz with the most margin, control at mid-range
* vctrl is held against ground, as the loop filter holds it, while vdd moves by 50 mV each way
let low = 800 - f030
let high = f075 - 800
let best = 0
let k = 0
while k < 4
  if high[k] < low[k]
    let low[k] = high[k]
  end
  if low[k] > low[best]
    let best = k
  end
  let k = k + 1
end
let bit1 = floor(best / 2)
let bit0 = best - 2 * bit1
let level0 = bit0 * vddv
let level1 = bit1 * vddv
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vctl dc = 0.525
let const.stop = 62n - 7n * best
let vdd_high = vddv + 0.05
let vdd_low = vddv - 0.05

alter vdd dc = $&vdd_high
tran 10p $&stop
meas tran ta when v(clk)=$&half rise=1 td=8n
meas tran tb when v(clk)=$&half rise=17 td=8n
let const.f_high = 16 / (tb - ta) / 1e6
destroy all

alter vdd dc = $&vdd_low
tran 10p $&stop
meas tran ta when v(clk)=$&half rise=1 td=8n
meas tran tb when v(clk)=$&half rise=17 td=8n
let const.f_low = 16 / (tb - ta) / 1e6
destroy all

let pushing_mhz_per_v = (f_high - f_low) / 0.1
echo "pushing_band = $&best"
echo "pushing_f_high_mhz = $&f_high"
echo "pushing_f_low_mhz = $&f_low"
echo "pushing_mhz_per_v = $&pushing_mhz_per_v"
.endc
