# Jitter over its limit, set by the V-to-I's noise

The model bench puts the loop's integrated jitter (10 kHz to 100 MHz) far above
the 8 ps limit at every corner, from `signoff sim signoff/krespur.toml model
--corner C` (schematic, present loop). The phase margin is met with room,
50.5 deg or more over N = 24, 32 and 36.

| Corner | Worst jitter (N) | V-to-I | Ring | Filter | Pump | Least margin (N) |
|---|---|---|---|---|---|---|
| tt | 47.1 ps (32) | 95.1% | 2.8% | 1.4% | 0.6% | 51.6 deg (32) |
| ss_hot | 58.7 ps (24) | 91.4% | 7.4% | 0.6% | 0.5% | 54.7 deg (32) |
| ss_cold | 54.4 ps (24) | 76.7% | 21.9% | 0.8% | 0.6% | 50.8 deg (24) |
| ff_cold | 44.0 ps (36) | 97.2% | 1.2% | 1.2% | 0.5% | 50.5 deg (24) |

The shares are those of the worst N.

Referred to vctrl through its own gain, the V-to-I's output noise is
87 nV/rtHz white at tt with its 1/f corner at 1.7 MHz (132 nV/rtHz and 1.9 MHz
at ss_hot, N = 24), against 19 nV/rtHz from the whole filter at 1 MHz. Because
the loop's crossover lies near 1 MHz, most of that 1/f noise passes to the
output unsuppressed, and the high gain (723 to 983 MHz/V at tt) turns it into
-80 to -83 dBc/Hz at 1 MHz before the loop. Per-device summaries of the bench's vtoi deck at tt,
N = 24, over 100 kHz to 10 MHz give 368 uV rms at vctrl, of which the pb diode
xmpd gives 243 uV, i0's diode xmn0 226 uV, the fixed share xmnc 103 uV and
xrpt 100 uV, summed in power. Every one of them moves the starved current
exactly as vctrl does, while the control path reaches pb through small,
degenerated input devices, so the noise referred to vctrl is large.

The loop cannot absorb it. With the nodal filter model on the bench's figures
at tt and ss_hot (tools/loop_candidates.py), widening the loop to a 3 MHz
crossover still leaves 30 ps with 24 deg of margin, and with the V-to-I made
silent the ring alone still gives 10.6 ps at tt, 21.0 ps at ss_hot and 30.0 ps
at ss_cold (each at N = 36, where the loop is narrowest). The ring's estimate
at 1 MHz is -95.1 dBc/Hz at tt (N = 32) and -84.2 dBc/Hz at ss_cold (N = 36),
against the -100 dBc/Hz that the loop plan assumed. That estimate is
pessimistic. It takes the stage's noise and current with input and output
both at the switching point, where at ss_cold the stage carries only 43 uA,
while with its input at a rail each branch carries about 740 uA into the same
output level. Taken that way (hand runs of the bench's stage deck at N = 32),
the noise over current squared is 4.4 times lower at tt and 19 times lower at
ss_cold, so the ring sits 6 to 13 dB better than the bench prints, near the
plan's figure at tt.

The fix lies in the VCO. The V-to-I's transconductance has to rise against the
standing currents that set pb (less degeneration in xrp and xmpin, a smaller
fixed share of i0), the reference i0 can be filtered at n0, and the pb and n0
mirrors need more area for their 1/f noise. The ring needs roughly 10 dB less
phase noise at ss_hot, for example more switching current for the same
frequency. The jitter row stays open until the model bench meets it.

## Ring estimate with each branch at its rail

The model bench now takes the ring stage's noise and current twice, once for
each branch, with the output held at the switching point and the input at the
rail that turns that branch on, which is how a branch drives a transition.
Each branch enters the ring expression as its noise over its current squared
(`krespur.loopmodel.ring_branches`). At tt (`signoff sim signoff/krespur.toml
model --corner tt --out build/sim_model_ring_tt`, schematic and model, first
VCO) the branches carry 1118 uA (pull-up) and 1237 uA (pull-down) at N = 24,
and the ring's estimate at 1 MHz is -104.0 dBc/Hz at N = 24, -101.6 dBc/Hz at
N = 32 and -100.0 dBc/Hz at N = 36, against -95.1 dBc/Hz at N = 32 before. The
jitter at tt is 46.6 ps (N = 32), of which the ring gives 0.7%. The
redesigned V-to-I is described in the note "V-to-I noise and the band
switches".
