divider co-simulation through d_cosim

.param vdd=1.2 nword=32
.param tck2=2.5n tref=40n

* sources
vdd vdd 0 {vdd}
vck2 ck2 0 pulse(0 {vdd} 1n 50p 50p {tck2/2-50p} {tck2})
vref refb 0 pulse(0 {vdd} 20n 100p 100p {tref/2-100p} {tref})
ven en 0 pwl(0 0 50n 0 50.1n {vdd})

* divide word bits
vn5 n5 0 {vdd*(floor(nword/32)-2*floor(nword/64))}
vn4 n4 0 {vdd*(floor(nword/16)-2*floor(nword/32))}
vn3 n3 0 {vdd*(floor(nword/8)-2*floor(nword/16))}
vn2 n2 0 {vdd*(floor(nword/4)-2*floor(nword/8))}
vn1 n1 0 {vdd*(floor(nword/2)-2*floor(nword/4))}
vn0 n0 0 {vdd*(nword-2*floor(nword/2))}

* divider, first node of a vector on the highest bit
ain [ck2 refb en n5 n4 n3 n2 n1 n0] [dck2 drefb den dn5 dn4 dn3 dn2 dn1 dn0] bridge_in
adivider [dck2 drefb den dn5 dn4 dn3 dn2 dn1 dn0] [dfb dpreset] divider_cosim
aout [dfb dpreset] [fb preset] bridge_out

.model bridge_in adc_bridge(in_low={vdd/2-0.1} in_high={vdd/2+0.1} rise_delay=10p fall_delay=10p)
.model divider_cosim d_cosim(simulation="build/divider/divider.so" delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

* loads
cfb fb 0 5f
cpreset preset 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) v(preset)
tran 20p 1000n
wrdata divider_cosim.txt v(fb) v(preset)
quit
.endc

.end
