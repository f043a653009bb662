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

## Leaner PFD and trapezoidal integration

A profile of a 40 ns slice (perf, ngspice at tt) put 53% of the time in the
evaluation of the PSP transistor model and 16% more in the maths library calls
that it makes, so the cost of a time point goes with the number of transistors.
The PFD's flip-flops were changed to true single-phase cells with keepers,
66 devices in the PFD in place of 110 (the note on the PFD flip-flop node).

100 ns from cold start at tt, band 1, run two at a time on this machine while
other benches ran:

| Deck | Wall time | Time points | Iterations |
|---|---|---|---|
| 7474-style PFD, gear | 76.1 s | 8,281 | 28,592 |
| new PFD, gear (run beside it) | 65.5 s | 8,233 | 28,382 |
| new PFD, gear | 56.5 s | 8,233 (1,508 rejected) | 28,382 |
| new PFD, trapezoidal (run beside it) | 47.0 s | 6,430 (663 rejected) | 22,701 |

Together the two changes take about 30% off a time point's cost and the
number of points.

The four corners were then run side by side (`signoff sim signoff/krespur.toml
loop --corner C -j 1`), with the relock transients and a gear run at tt beside
them, seven simulations on eight cores. Each bench, band runs and gain runs
included, took 59 minutes at tt, 47 at ss_hot, 54 at ss_cold and 65 at ff_cold,
where the ring runs fastest for the same vctrl.

The trapezoidal rule was not kept. The gear run at tt beside them, with the
same PFD, took 78 minutes but left a 12.5 MHz floor of 0.11 uV on vctrl
against 0.91 uV with the trapezoidal rule. Between 5 and 15 MHz the trapezoidal
run's spectrum stood at 0.4 to 0.9 uV (7.5 uV at 5 MHz) and the gear run's at
0.1 to 0.7 uV. The 25 MHz ripple at tt is only about 1.2 uV, so the
trapezoidal rule cannot resolve it. The loop deck stays on gear with trtol 7,
and the bench's limit is 130 minutes.

In the `.ci/run` of commit "Loop deck back on gear integration", with the four
loop corners side by side and the relock transients running beside them for
the first half hour, the loop bench took 77 minutes at tt, 67 at ss_hot, 75 at
ss_cold and 84 at ff_cold, and the whole run about 90 minutes.

## Shorter run

The loop bench now stops at 3.6 us in place of 4.6 us, so that its 25-period
spur window runs from 2.6 to 3.6 us. The PFD is held in reset while preset is
high, so the loop starts from the preset level and locks earlier (2.17 us at
ss_hot in the run below, against 3.28 us at ss_cold with the first loop).

The cost of a time point was compared over the same interval after the first fb
edge, 1.5 to 1.8 us at tt in band 1, with the first loop's deck (commit "Spur
floor note says the PFD comparison is one run each") and the present one run
side by side (`python3 benches/loop.py --interval 1500 1800` against each
tree's cells, with the loop bench's tt header). The figures are ngspice's
transient analysis time, because the machine carried a load of 8 to 12 at the
time.

| Deck | Analysis time, 1.5 to 1.8 us | Time points |
|---|---|---|
| first loop | 555.7 s | 40,998 |
| present (preset-held PFD, source-switched pump, VCO taps on r0) | 515.4 s | 40,758 |

The present deck costs 0.93 of the first loop's over the interval, and it runs
0.78 of the time, so a whole run costs about 0.72 of the first loop's. In the
`.ci/run` of commit "Loop bench stops at 3.6 us, 25 reference periods after a
lock that the held preset brings earlier", the loop bench took 88.5 minutes at
tt, 86.9 at ss_hot and 87.7 at ss_cold up to its analysis, on a machine that
also carried a 4.0 us loop run and the two interval runs for its first 20
minutes (a load of 10 to 14). That is no quiet-machine figure, and the bench's
limit of 110 minutes leaves less room than the target of the run-time budget
asks for.

The spur window is not settled at 3.6 us. In a run of the source-switched pump
to 4.0 us at ss_hot (`signoff sim signoff/krespur.toml loop`, loop bench with
its stop at 4.0 us, the VCO's output tap on r3), the 25, 50 and 75 MHz ripple
on vctrl fell from the window's first half to its second by 3.8, 2.9 and
2.5 dB for a window ending at 3.6 us, and by 2.4, 1.8 and 1.6 dB for one ending
at 4.0 us. vctrl itself stood within 1 mV of its locked 0.4365 V from 1 us
on, so the decaying ripple is the pump's pulses shrinking while the loop's
phase still settles. Extrapolated at the same rate, a run to 4.6 us would not
settle it either, so the stop stays at 3.6 us, the row spur_window_settled stays open, and
the spur and harmonic figures are those of a loop that is still settling,
and can be higher once it has settled.

## After the quieter V-to-I

In the `.ci/run` of commit 168cde4 (quieter V-to-I, first filter), on a
machine that also ran the crossed-corner tune runs and a helper's pump runs for
its first half hour (a load of about 10), the loop bench took 93 minutes at
tt, 79 at ss_hot, 81 at ss_cold and 92 at ff_cold, model 14 to 16, tune 6 to
10, pumpgain 8 to 9, cp with its 30 samples 3 to 9, pfdhold under 1.5 and
replica, vtoi and notch under about 1 minute a corner. The spec check took
5582 s of the run. At tt the loop now locks in band 2 with vctrl at 0.368 V,
0.15 V under the preset level, so it peaks at 937 MHz and locked at 2.90 us;
the window that starts at 2.6 us lay before lock. The filter of the note
"Loop filter set by its settling tail" brings that lock to 2.49 us.

With that filter and the mended pump, the `.ci/run` of commit 748ee05 took
86 minutes in all on a machine that carried three loop runs at the lowest
priority beside it. The loop bench took 84 minutes at tt, 70 at ss_hot, 73 at
ss_cold and 84 at ff_cold, model 10 to 13, tune 5 to 8 (6 at the crossed
corner), pumpgain 5 to 6, cp with its 30 samples 2 to 6, pfdhold about 1, and
replica, vtoi and notch with its 30 samples under 1 minute a corner.

## Extracted core

The loop was timed on the extracted core as soon as it existed, against the
first loop's deck, over the same interval after the first fb edge (1.5 to
1.8 us at tt in band 1, `python3 benches/loop.py --interval 1500 1800` on each
tree's netlist with the loop bench's tt header). The core's netlist is Magic's
extraction with its gate fingers folded back into the schematic's devices
(tools/fold.py, design note "Core layout"), so the loop simulates the same PSP
instances as on the schematic and the extraction adds its wiring capacitors
(784 of them, 1.58 pF in all). The two decks ran side by side on a machine
that also carried a `.ci/run` (a load of about 7).

| Deck | Analysis time, 1.5 to 1.8 us | Time points | Analysis time to 1.8 us |
|---|---|---|---|
| first loop | 323.4 s | 40,998 | 1998 s |
| extracted core, folded | 325.6 s | 42,118 | 2158 s |

Over the interval the extracted core costs 1.01 of the first loop's deck, and
about 1.08 of the schematic's (0.93 above). Its run stops at 3.6 us against the
first loop's 4.6 us, so at the interval's rate a whole run costs
(2158 + 1.8 us at 325.6 s / 0.3 us) / (1998 + 2.8 us at 323.4 s / 0.3 us)
= 4112 / 5016 = 0.82 of the first loop's. Without the folding Magic's
extraction holds 252 devices in the core in place of 163, with the pump's
fingers each a PSP instance.

In the `.ci/run` of commit 800e6fe, the first with the loop on the folded
core and the four block configurations running side by side with the main
one, the whole run took 90 minutes (07:13 to 08:43). The loop bench took 86
minutes at tt, 77 at ss_hot, 79 at ss_cold and 87 at ff_cold, model 18 to 19,
tune 4 to 8 (6 at the crossed corner), pumpgain 6 to 7, pfdhold about 1, and
cp, replica, vtoi and notch under 1 minute a run (30 samples a corner for cp
and notch). In the block configurations pumpgain took 15 to 17 minutes a
corner beside the main run, coupling 3 to 4, pfdhold 2 and notch under 1. That
run failed only on pending rows that no longer failed, which were then taken
out of signoff/pending; the README has its figures.

## A loaded CI run

The `.ci/run` of commit d481cec ran from 14:03 to 15:56 (113 minutes) while
the machine also carried other simulations: pump and core sign-off runs for
its first ten minutes, and from about 14:35 to 15:15 a divider flow and a
whole `signoff run` of another tree, stopped after about ten minutes. The
loop bench took 108 minutes at tt, 94 at ss_hot and 97 at ss_cold, about 20%
longer than in the run of 800e6fe, and at ff_cold it ran past its limit of
110 minutes and was stopped, so every loop row there had no figure. The
bench's limit leaves only about 20 minutes over its quiet-machine time, so a
CI run must have the machine to itself. Its other benches took model 22 to
24 minutes, tune 6 to 10, cp with its 30 samples 2 to 9, pumpgain 7 to 9,
pfdhold about 1, and replica, vtoi and notch about 1 minute or less a corner;
in the block configurations pumpgain took 19 to 22 minutes a corner, coupling
6 and pfdhold 3.5.

## Threads in the loop runs

ngspice evaluates the PSP instances over OpenMP threads. A 60 ns slice of the
loop at tt (band 1, extracted core) took 49 s on one thread, 32 s on two and
25 s on four, with the same 4,450 time points. Four two-thread runs side by
side on the eight cores took 32 s each. Beside four more single-thread runs,
so that twelve threads shared eight cores, they took 68 to 79 s, slower than
one thread, because the threads spin at each barrier; with GOMP_SPINCOUNT
lowered to 100 they took 54 s, but 45 s alone.

The `.ci/run` of commit 30de99b ran the loop on two threads a corner. For its
first hour the machine carried a load of 12 to 20, from the four block
configurations and the other benches, and the loop bench took 103 minutes at
tt, 95 at ss_hot, 97 at ss_cold and 102 at ff_cold, longer than on one
thread in the run of 800e6fe. Its band table alone took 11 to 13 minutes. The
loop's figures equalled those of the run of d481cec to the printed digit.

The loop runs are back on one thread. The eight band runs now run four at a
time (about one minute at tt on a quiet machine).

## Block configurations at lower priority

The `.ci/run` of commit fa40220 ran the four block configurations under `nice
-n 10`, so that the whole design's benches would keep the cores. The core's
coupling bench, which takes 3 to 6 minutes a corner beside the main run, then
had only about 5% of a core while the main run's benches were busy, and at
ss_hot it had not finished after its 30 minutes. core_coupling had no figure
there, its planted layout fault could catch nothing, and the core's
configuration failed. The block configurations run at normal priority again,
as in the run of 800e6fe.

## Model bench runs side by side

The model bench ran its 25 VCO runs one after another and took 28 to 30
minutes a corner in the `.ci/run` of 30de99b. It now shares the loop bench's
band table (four runs at a time), runs its three divide words side by side and
the two gain runs of each side by side. At tt on a machine that carried three
other simulations it took 3.5 minutes (11 minutes of CPU), and every figure it
printed equalled that of the CI run (`signoff sim signoff/krespur.toml model
--corner tt`). A planted fault aimed at the model bench then costs a few
minutes a corner after the loop bench has ended.

In the `.ci/run` of fa40220 those side-by-side runs lifted the machine's load
to about 38 for ten minutes beside the loop corners, and the loop bench took
100 minutes at tt and 101 at ff_cold (87 and 90 at ss_hot and ss_cold), close
to its limit of 110. The model bench's runs are one at a time again (JOBS),
with the band table shared, so that the loop keeps its cores.
