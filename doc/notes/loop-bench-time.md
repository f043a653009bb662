# Loop bench over its time limit

Seen: on 2026-12-19 the loop bench ran at tt, ss_hot, ss_cold and ff_cold side
by side (`signoff sim signoff/krespur.toml loop --corner C -j 1`), and none of
the four had finished after the bench's 110 minutes.

Cause: the divider's co-simulation puts XSPICE devices in the circuit, and
ngspice then lowers the truncation-error tolerance trtol from 7 to 1 (its log
says "Reducing trtol to 1 for xspice 'A' devices"). With reltol 1e-4 this about
halves the time step across the whole analog circuit. Timed 300 ns slices at tt,
band 1 (`/tmp` runs of benches/loop.py's deck, one core each, four at once):

| Option | Wall time | Time points |
|---|---|---|
| trtol lowered to 1 (ngspice's choice) | 447 s | 45,907 |
| as above, KLU solver | 449 s | not read |
| xtrtol=7 | 229 s | 24,950 |
| xtrtol=7, KLU solver | 235 s | 24,953 |
| xtrtol=7, maximum step 40 ps | 242 s (run alone) | not read |

At 100, 200 and 300 ns vctrl differs between trtol 1 and 7 by 0.25, 0.04 and
0.11 mV, on a preset ramp of about 3 V/us.

Fix: the loop deck sets `.option xtrtol=7`, the value ngspice uses without
XSPICE devices. reltol stays at 1e-4. The 12.5 MHz floor figure that the bench
prints is the check on what the larger step costs the spur measurement.

The first 500 ns with trtol 1 took 1026 s, so the 200 ns after the 300 ns
slice cost 2.9 s a nanosecond, twice the rate of the first 300 ns. With
xtrtol=7, 600 ns took 704 s: 229 s for the first 300 ns and 1.6 s a nanosecond
after it, about 110 time points a nanosecond once the ring runs near 800 MHz,
at 12 ms a time point. That puts a whole corner at about 110 minutes on this
machine, above the 40 to 70 minutes that the architecture estimates. The
bench's limit is therefore 150 minutes and the pump-gain bench's 30. The same
300 ns slice with trapezoidal integration took 194 s against 229 s with gear.
A leaner PFD (110 of the loop's 260 MOS devices) is the first place to save
time, since the cost of a time point goes with the number of devices.
