* krespur loop filter, notch null and depth
xlf in cap out 0 lf
vin src 0 dc 0.5 ac 1
rsrc src in 1meg
cvco out 0 0.2p

* the pump is a current source, so the filter is driven through a high impedance
.control
ac lin 3501 10meg 45meg
let gain_db = vdb(out) - vdb(in)
meas ac notch_db min gain_db
let edge_db = notch_db + 1
meas ac notch_below when gain_db=edge_db fall=1
meas ac notch_above when gain_db=edge_db rise=1
let notch_hz = (notch_below + notch_above) / 2
meas ac fref_db find gain_db at=25meg
let notch_mhz = notch_hz / 1e6
print notch_db notch_mhz fref_db
.endc
