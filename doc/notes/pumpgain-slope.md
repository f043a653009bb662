# Pump gain above Icp

The pump-gain testbench shows no dead zone at ss_cold or ff_cold (no flat step
within 100 ps of zero offset), but the charge per period rises faster than
30 uA x offset. Over -300 to +300 ps the mean slope is 36.5 uA at ss_cold and
34.5 uA at ff_cold, and the worst local slope (least squares over 7 steps) is
37% and 22% above 30 uA. The charge at zero offset is -32 fC and -21 fC.

The likely cause is the same node drift as in the note "Slow turn-on of the source-switched pump". Each pulse
lasts about 4.6 ns, the current is still settling at its end (32 uA and rising
at ss_cold), and the gate kicks on vbp and vbn depend on the overlap of the up
and down pulses. The negative charge at zero offset is the unequal tail of the
two switched nodes. Clamping the off-state source nodes is the intended fix.

## Attempt 2

The pump was changed from source switching to current steering. The source and
cascode devices of both paths now conduct at all times, and a pair of switches at
each cascode drain steers the current either to out or to a dummy node (park),
so the source and cascode nodes no longer drift while the pump is idle. The
replica stack moved its always-on switches to the same drain-side position. Park
is held at out by two five-transistor amplifiers in parallel (NMOS and PMOS
input, 5 uA tails) and a 1 pF cap_cmim. Idle supply current at tt rose from
128 uA to 167 uA.

With this change alone the slope error rose to 42% at ss_cold and 30% at
ff_cold. The cause was the replica amplifier, which compared rep with out. Each
pulse moves out by about 40 mV for a few hundred picoseconds, the amplifier
moved vbp by about 4 mV in response, and the up current was 1.5 uA low during
the overlap that followed, by an amount that grew with the offset. The amplifier
now compares rep with hold, the loop-filter node that carries the same DC level
without the pulses. The slope error then fell to 17.5% at ss_cold and 14.0% at
ff_cold, with no flat steps. The slope row was still not met at ss_cold.

## Attempt 3

With steering, the pump current at the loop filter reaches 15 uA 35 ps after the
switch edge at ss_cold, so the reset pulse was shortened from 4.6 ns to 1.3 ns
(delay inverters of L 0.5 um), still more than three times the turn-on. The
results of pumpgain at the cold corners are:

| Corner | Slope error | Flat steps | Charge at zero offset |
|---|---|---|---|
| ss_cold | 14.8% | 0 | -9.6 fC |
| ff_cold | 12.0% | 0 | -3.6 fC |

The row is met, with little margin at ss_cold. The mean slope over the sweep is
within 3% of 30 uA. The remaining error is a local ripple of about 10% in the
7-step slope, largest where the up and down edges nearly coincide (near
+270 ps at ss_cold and +120 ps at ff_cold in the testbench's offset). There the
PFD's own width difference changes by 31 to 33 ps per 30 ps step, and the reset
NAND is not symmetric in its two inputs. A run of the first 16 steps with a 20 ps
maximum step showed the same ripple, so it is not only the testbench's 100 ps step.

## After the change of flip-flops

The PFD's 7474-style flip-flops were replaced by true single-phase cells (the
note on the PFD flip-flop node), with the reset chain lengthened to keep the
reset pulse. `signoff sim signoff/krespur.toml pumpgain` on the tree of the
commit that made that change gave:

| Corner | Slope error | Flat steps | Charge at zero offset |
|---|---|---|---|
| ss_cold | 10.9% | 0 | -9.6 fC |
| ff_cold | 9.9% | 0 | -3.7 fC |

The local ripple is smaller. The cause was not studied further; the new cells
set through one stage and one inverter, where the NAND cells set through two
gates, so their output edges come at more even delays.

## Source-switched pump with clamped nodes

With the source-switched pump of the note "Source-switched pump with clamped
nodes" and the PFD's reset delay chain at L 1.05 um, `signoff sim
signoff/krespur.toml pumpgain --corner CORNER` on the schematic gave:

| Corner | Slope error | Flat steps | Charge at zero offset |
|---|---|---|---|
| ss_cold | 8.7% | 0 | -7.2 fC |
| ff_cold | 9.4% | 0 | -2.4 fC |
| ss_hot | 15.1% | 0 | -1.7 fC |

The slope row is judged at the cold corners only. The run takes 8 to 10
minutes a corner.
