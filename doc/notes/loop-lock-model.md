# Lock model

The lock model (krespur/lockmodel.py) steps the whole loop from cold start at
N = 32 and finds its lock time by the loop bench's own rule: output edges at
whole cycles of the VCO's phase, the mean frequency over each run of N output
periods (measure.freq_per_window), and the last window outside 800 MHz +-0.1%
(measure.lock_time). The loop bench runs it at every corner beside the
transistors and prints lock_model_error_pct, which the specification holds to
20%.

## Parts

Every part is measured at the bench's own corner by a short run inside the
loop bench, or read from runs that the bench makes anyway.

| Part | Source | In the model |
|---|---|---|
| Filter | lf's own netlist as signoff supplies it (extracted), each rppd and cap_cmim measured alone by one .ac run at 1 MHz | node equations C dv/dt + G v = i, with the extraction's capacitors as they stand, each resistor's own capacitance at both ends and 0.2 pF of VCO input on out |
| Pump | DC sweeps of cp with up or down held on, out and hold swept together from 0 V to vdd in 10 mV steps | up and down current against cp_out, held over each step at its value for cp_out at the step's start |
| Preset | the same sweep with preset high, current into hold | current into the capacitor's node while preset is high; its zero crossing is the preset level |
| VCO | the band table's 0.3 and 0.75 V runs, the two gain runs at the locked vctrl +-25 mV, and one run at the preset level | monotone cubic through the five points, straight beyond them with the end slopes, never below 0 Hz |
| PFD | reset pulse from the loop run's own up and down pulses at the window's end | tri-state detector on edges, with that reset pulse |

The filter's equations are integrated exactly over each step with the
currents held. L^-1 G L^-T (C = L L^T) is symmetric, so its eigenvectors give
the network's modes and e^(At) needs no series. The filter's capacitor and the
extraction's floating nets are modes of zero rate. Steps are at most 0.1 ns and
are cut at every reference edge, fb edge, end of a reset pulse and preset
boundary. The VCO's phase is the trapezoidal integral of its frequency over
each step, and an fb edge is placed inside its step by secant steps on the
phase. Halving or doubling the step moved the lock time at tt by under 1 fs.

## Cold start

The model starts with every node at 0 V and follows the circuit's own
sequence, read from cells/pfd.spice, cells/cp_core.spice, rtl/divider.sv and
the loop bench's sources.

| Time | Circuit | Model |
|---|---|---|
| 0 | en rises; the divider holds fb low and preset low | nodes at 0 V, PFD live |
| 10.5 ns, first reference edge | up is set and stays set, since fb never comes | pump sources into cp_out |
| 90.5 ns, third edge | preset rises and holds the PFD in reset; the preset driver pulls hold to its level | up cleared, preset current into the capacitor's node |
| 410.5 ns, eleventh edge | preset falls; this edge reaches the flip-flops while they are still in reset | PFD released, the edge itself not taken |
| first fb edge | M-th rising edge of ck2 after preset falls (M = N/2) | ck2 rises at even VCO cycles; fb then every N cycles |

## Against the transistors

The transistors' figures are the loop bench's at each corner in the `.ci/run`
of commit 30de99b (extracted core, VCO and prescaler schematic). The model's
figures come from the loop bench's code that adds the model, run on that CI run's
band and gain runs with its own pump sweeps, filter run and preset-level run
made here (tools/lock_compare.py, `signoff sim` folders of this tree for the
header and netlists).

| Corner | Band | Preset level, model | Lock, transistors | Lock, model | Error | Peak, transistors | Peak, model |
|---|---|---|---|---|---|---|---|
| tt | 2 | 0.532 V | 2.4545 us | 2.4389 us | 0.64% | 945.72 MHz | 946.10 MHz |
| ss_hot | 2 | 0.481 V | 2.0652 us | 2.1271 us | 3.00% | 803.69 MHz | 803.49 MHz |
| ss_cold | 3 | 0.478 V | 1.7595 us | 1.9138 us | 8.77% | 806.04 MHz | 811.16 MHz |
| ff_cold | 1 | 0.585 V | 1.8587 us | 1.8218 us | 1.99% | 806.92 MHz | 806.84 MHz |

From 0.6 us on, the model's window frequency lies within 4.3 MHz (tt),
3.3 MHz (ss_hot), 3.4 MHz (ss_cold) and 1.3 MHz (ff_cold) of the
transistors', and its vctrl within 1.0, 2.6, 1.8 and 0.2 mV (median). At tt
the model follows the undershoot to 770 MHz at 1.0 us and the slow tail that
sets the lock time. The model's lock time was not fitted to these runs; no
figure of a loop run enters it except the reset pulse and the point at which
the gain runs are taken.

The largest error is at ss_cold, where the preset ends low. The preset
driver's tail bias comes up slowly there (design note "Preset driver slow at
ss_cold"), so the transistors' vctrl averages 0.419 V over the window that
ends after 0.4 us, against 0.460 V in the model, whose DC curve of the driver
has no such delay. The model then starts nearer its locked level, overshoots
to 811 MHz instead of 806 MHz and comes back from further below.

## Sensitivity

Lock times of the model with one part changed, same runs:

| Change | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| as built | 2.4389 us | 2.1271 us | 1.9138 us | 1.8218 us |
| VCO as a line through the band's two points | 2.3990 us | 2.5645 us | 2.1521 us | 1.9017 us |
| no point at the preset level | 2.4789 us | 2.1296 us | 1.9138 us | 1.8643 us |
| one Icp, the mean at 0.525 V | 2.4764 us | 2.0846 us | 1.9913 us | 1.8193 us |
| reset pulse of zero | 2.4389 us | 2.1271 us | 1.9138 us | 1.8218 us |

The band's line alone misses the gain at the locked level, and at ss_hot the
model would then stand 24% from the transistors, so the gain runs' points are
needed. The reset pulse carries no net charge while up and down match to 0.2%.

## Left out

The pump's turn-on, its charge at zero offset and the slope error that the
pumpgain bench measures are not modelled: charge is the measured current times
the time between edges. The static delays of the reference and fb paths
(bridges, buffers, input stages) shift only the locked phase. The VCO's
frequency below 0.3 V is extrapolated, so the output's edges before preset,
and with them the alignment of the windows, differ from the transistors'; a
window is 40 ns.
