* krespur PFD: the flip-flops' undriven node while the feedback clock stays high
* fb can stay high for microseconds after a reset while the ring starts slowly. The down
* flip-flop's node x is then held low by its keeper alone, and leakage that lifts it to
* the set path's threshold would set dn with no fb edge.
xpfd ref_in fb en 0 up upb dn dnb refb vdd 0 pfd
* about the gate load of the pump's switches on each output
cu up 0 10f
cub upb 0 10f
cd dn 0 10f
cdb dnb 0 10f
crefb refb 0 5f

vsup vdd 0 dc {vdd}
ven en 0 pwl 0 0 5n 0 6n {vdd}
vref ref_s 0 pulse(0 {vdd} 20n 0.1n 0.1n 19.9n 40n)
rref ref_s ref_in 50
* fb rises 0.5 ns after the first reference edge and stays high for 3 us
vfb fb 0 pwl 0 0 20.5n 0 20.6n {vdd} 3020n {vdd} 3020.1n 0

.control
tran 100p 3050n
meas tran x_max max v(xpfd.xfd.x) from=30n to=3000n
meas tran x_min min v(xpfd.xfd.x) from=30n to=3000n
meas tran hold_dn_max_v max v(dn) from=30n to=3000n
let hold_drift_mv = 1000 * x_max
print hold_drift_mv hold_dn_max_v x_min
.endc
