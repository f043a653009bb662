# Loop filter set by its settling tail

The loop filter is R = 6.8 kohm and C = 90 pF in series (zero at 260 kHz),
with the twin-T of Rn = 8.49 kohm and Cn = 0.75 pF unchanged, and the pump
stays at 30 uA. The first loop had 7.5 kohm and 100 pF (zero at 212 kHz).
The change shortens the tail with which the loop's phase settles after lock,
which kept the spur window unsettled, at a cost of under 1 deg of margin and
under 1 ps of jitter.

## What sets the window's settling

After the fast part of the transient, the remaining phase error decays with
the loop's slowest closed-loop pole. While it decays, the pump's pulses carry
net charge every period, and that charge rides on the 25, 50 and 75 MHz
ripple that the spur window measures. The CI run of commit 168cde4 (loop
bench, schematic, first filter) shows it at every corner. Over 200 ns steps
from 1.4 us the excess of one pulse over the other fell by these factors:

| Corner | Pulse excess at 1.4 us | At 3.4 us | Decay per 200 ns | Time constant | Model's slowest pole, N = 32 |
|---|---|---|---|---|---|
| tt | 7.27 ns (dn) | 0.26 ns | 0.70 to 0.75 | 0.6 us | 0.56 us |
| ss_hot | 2.05 ns (up) | 0.07 ns | 0.72 to 0.73 | 0.64 us | 0.64 us |
| ss_cold | 0.61 ns (dn) | 0.08 ns | 0.77 to 0.84 | 0.8 to 0.9 us | 0.69 us |

The pulse widths are the time that up and dn spend above 0.6 V in each step,
from the run's waveforms. The model's pole is `Loop.slowest_pole` of
krespur/loopmodel.py on the nodal filter with each corner's Kvco from the
model bench's records of the same CI run. The window from 2.6 to 3.6 us then
still held a decaying part of the ripple: its halves differed by 7.76 dB at
tt, 4.60 dB at ss_hot and 3.82 dB at ss_cold, and only ff_cold, whose slowest
pole lies at 0.27 us, settled to 0.43 dB. At tt the same tail also kept the
harmonics at -43.6 dBc and put lock at 2.90 us, after the window's start.

## Choice

tools/loop_candidates.py on the model bench's records of that CI run
(schematic Kvco and noise, nodal filter), Icp 30 uA and Cn 0.75 pF:

| R | C | Least margin | Worst jitter | Slowest tail at N = 32, worst corner |
|---|---|---|---|---|
| 7.5 kohm | 100 pF | 51.5 deg | 19.3 ps | 0.69 us (ss_cold) |
| 6.8 kohm | 90 pF | 50.6 deg | 20.0 ps | 0.46 us (ss_cold) |
| 6.5 kohm | 85 pF | 48.8 deg | 20.3 ps | 0.40 us (ss_hot) |
| 7.5 kohm | 70 pF | 47.0 deg | 19.6 ps | 0.38 us (ss_cold) |

A smaller C raises the zero and pulls the slow pole away from the origin, and
a slightly smaller R keeps the margin, but 70 pF falls under the 48 deg
target and 85 pF with 6.5 kohm leaves 0.8 deg above it.
6.8 kohm and 90 pF keep 2.6 deg above the target. The larger-current candidates (150 pF, 5 kohm, 45 uA and
200 pF, 4 kohm, 60 uA) lower the jitter by 1 to 2 ps but keep a tail of 0.69
to 0.77 us, and would need the pump rescaled. Every candidate stays far above
the 8 ps jitter limit while the V-to-I gives about 80% of it (design note
"V-to-I noise and the band switches"), so the filter was chosen for the tail.

## Result at tt

The loop bench at tt with the new filter (`signoff sim signoff/krespur.toml loop
--corner tt --out build/sim_loop_f_tt`, schematic, with the pump of the note
"Pump balance at fast, hot, low-supply corners") locked at 2.49 us instead of
2.90 us, with the window starting 0.11 us after lock. Its harmonics fell from
-43.6 to -51.1 dBc and the reference spur reads -85.0 dBc, 18.1 dB over the
12.5 MHz floor. The pulse excess fell from 5.7 ns at 1.4 us by a factor of about 0.58 every
200 ns, a time constant of 0.37 us as the model gives. It does not fall to
zero but to a steady 0.075 ns or so, the phase offset at which the pump's own
charge at zero offset is cancelled (pump_q0), and its distance from that value
kept falling by 0.57 to 0.59 every 200 ns to the end of the run (0.34, 0.19,
0.11, 0.064 and 0.038 ns at 2.4 to 3.2 us). At the window's start the
decaying part is still 2.5 times the steady one, and because the notch leaves
only 3.1 uV of 25 MHz ripple on vctrl at tt, it moves the window's halves by
10.9 dB at 25 MHz, 3.2 dB at 50 MHz and 2.6 dB at 75 MHz. spur_window_settled
stays open.

At ss_hot and ss_cold (same command, `--out build/sim_loop_f_CORNER`) the
halves differ by 2.32 and 2.59 dB, against 4.60 and 3.82 dB with the first
filter. At ss_hot the ripple grows from the first half to the second (the dn
pulse's excess rises from 0.07 to 0.17 ns over the window), because the two
slow poles are complex there (s / 2 pi = -457 +- 142j kHz in the model)
and the tail swings through its steady value once. Lock came at 2.11 and
1.88 us, spur_window_locked holds with 0.49 and 0.72 us, and the harmonics
stand at -52.7 and -55.0 dBc. The ff_cold run did not finish inside the
bench's limit, because it ran at the lowest priority beside a CI run. In the
`.ci/run` of commit 748ee05, whose loop figures at the other three corners are
those above, ff_cold locked at 1.82 us and its halves differ by 1.18 dB
(0.43 dB with the first filter).

## What would settle it

At tt the loop starts 0.15 V above its locked vctrl, because 800 MHz falls low
in band 2 (0.368 V) while the preset level is 0.435 vdd, and the output peaks
at 948 MHz. The tail's amplitude follows that start. To bring the decaying
part under a tenth of the steady one the window would have to start about
1.3 us later, a stop near 5 us, which costs about 40% more of the loop bench's
time than CI can give. The other way is a preset nearer the locked level, for
example a preset tap chosen with the band word from the same VCO runs that
choose the band, so that the acquisition and its tail start small. That is a
change of the pump's preset and of the top level's ports, and it is the next
step for this row.

## Preset at the locked level

The window's tail follows the preset's error, so the best that any preset can
do was measured with a preset at each corner's own locked level. For one run
at tt and one at ss_cold the divider of the preset reference (xrtop, xrbot)
was given the ratio of that corner's locked vctrl to vdd from the run of
800e6fe (0.307 at tt, 0.419 at ss_cold, against 0.435), in a copy of the tree
of 4cb6ab3 with the schematic and the folded extraction edited to match. The loop bench ran on the
extracted core at each corner (`signoff sim signoff/krespur.toml loop
--corner CORNER` in that copy, VCO and prescaler from their schematics).

| Figure | tt, 0.435 (800e6fe) | tt, 0.307 | ss_cold, 0.435 (800e6fe) | ss_cold, 0.419 |
|---|---|---|---|---|
| Preset level less the locked vctrl | +0.15 V | +15 mV | +18 mV | -2 mV |
| Lock time | 2.45 us | 1.55 us | 1.76 us | 0.92 us |
| Peak after enable | 945.7 MHz | 810.9 MHz | 806.0 MHz | 802.5 MHz |
| Halves at 25, 50 and 75 MHz | 8.97 dB worst | 2.36, 0.67, 0.53 dB | 3.02 dB worst | 0.38, 0.24, 0.26 dB |
| 25 MHz ripple on vctrl | | 1.50 uV | | 18.8 uV |
| Reference spur | -83.2 dBc | -91.3 dBc | -69.9 dBc | -71.3 dBc |

The preset level is the divider's ratio times vdd for the runs of 800e6fe and hold
as read at 0.40 us, the end of preset, in the two new runs.

At ss_cold the window settles once hold ends preset within a few millivolts
of its locked level. At tt it does not, because the preset still ends 15 mV
high and the notch leaves only 1.5 uV of 25 MHz ripple on vctrl, so a
decaying excess of 40 ps in the dn pulse at 2.6 us still moves the 25 MHz
halves by 2.4 dB. Both runs put the preset accuracy that settles the window
at about 5 mV. The locked level spans 0.37 to 0.62 V over the corners at
N = 32 (0.307 to 0.469 of vdd) and moves with N, so no preset that is set
without a frequency measurement comes near 5 mV. A fixed divider ratio leaves
up to 0.15 V, and a tap chosen with the band word still leaves the spread of
one band over the corners.

## Out of reach in this loop

Three attempts are recorded: the filter chosen for its tail (above), a stop
at 4.0 us (design note "Loop bench over its time limit", halves 2.4 dB at
ss_hot) and the preset at the locked level (above). A stop that lets the
tail decay at tt needs about 1.3 us more of the loop bench, about 35 minutes a
corner, which CI's time does not allow. spur_window_settled therefore stays
unmet with its best figure. What would settle it is an acquisition that
brings the filter's capacitor to its locked level by measurement rather than
by a preset, for example a wider loop bandwidth (a larger pump current and a
smaller resistor) for the first microsecond after preset, switched back
while the pump is idle. That changes the pump and the filter and belongs to
the loop's next design.

## Floor at tt

In the `.ci/run` of d481cec the loop at tt printed 3.8 uV at 25 MHz and
1.40 uV at 12.5 MHz on vctrl, a floor margin of 8.70 dB against the 10 dB of
spur_floor (13.4 dB in the run of 800e6fe). The window's halves differed by
8.89 dB in the same run, and the run with the preset at tt's locked level
printed 0.43 uV at 12.5 MHz, so the 12.5 MHz figure at tt carries the
decaying tail as well as the transient's numerical floor. The spur is then
printed as the bound that the floor sets (-81.85 dBc). spur_floor stays open
at tt with spur_window_settled.
