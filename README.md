# krespur

krespur is an integer-N charge-pump PLL in IHP SG13G2 that multiplies a 25 MHz
reference by an even N from 24 to 36 (600 to 900 MHz). It clocks the counter of
a multiphase DPWM, where a reference spur becomes periodic edge error in every
phase, so its on-chip loop filter carries a passive twin-T notch at 25 MHz after
the series RC. Every analog block is hand-written SPICE on the PDK's sg13_lv
devices, rppd and cap_cmim. The divider is SystemVerilog, co-simulated in
ngspice through d_cosim with Verilator.

```
 ref_in ─► pfd ─ up/dn ─► cp ─ cp_out ─► lf (R, C, twin-T) ─ vctrl ─► vco ─┬─► clk_out
            ▲              ▲  hold ──────► (filter capacitor)               │
            │ fb           │ preset                                      vco_ck
            └── divider (RTL, M = N/2) ◄── ck2 ── presc (TSPC /2) ◄────────┘
```

## Results

Figures from the schematic (no layout is drawn yet). The loop rows come from
`signoff sim signoff/krespur.toml loop --corner C` at each of the four corners,
run on the tree of commit "PFD on true single-phase flip-flops with keepers".
The other rows come from the `.ci/run` of commit "Bench time limits for this
machine's speed" (30 fixed-seed samples a corner for the pump mismatch), whose
tune, cp, replica and notch benches do not contain the PFD. The last column is
the worst of the four corners.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Lock time from cold start, N = 32 | 4 us | 2.60 us | 3.28 us (ss_cold) | loop bench, schematic |
| Frequency error after lock | 0.1% | 0.0096% | 0.032% (ss_cold) | loop bench, schematic |
| Reference spur | -45 dBc | below -84.5 dBc (bound, ripple near the floor) | -56.3 dBc (ss_cold) | loop bench, schematic |
| Supply current at 800 MHz | 2.5 mA | 1.92 mA | judged at tt only (2.36 mA at ff_cold) | loop bench, schematic |
| Locked vctrl | 0.3 to 0.75 V | 0.498 V | 0.374 V (ss_cold) | loop bench, schematic |
| Reach of 580 MHz | 0 MHz | 122.9 MHz | 88.5 MHz (ss_hot) | tune bench, schematic |
| Reach of 920 MHz | 0 MHz | 117.0 MHz | 52.3 MHz (ss_hot) | tune bench, schematic |
| Pump mismatch, 30 samples | 5% | 3.06% | 3.84% (ss_cold) | cp bench, schematic |
| Replica loop phase margin | 60 deg | 77.9 deg | 75.6 deg (ff_cold) | replica bench, schematic |
| Phase margin at N = 24 and 36 | 45 deg | not built | | model |
| Integrated jitter | 8 ps | not built | | model |

The 25 MHz ripple on vctrl at tt is 1.34 uV, 3.4 dB above the 12.5 MHz
numerical floor (0.91 uV), so the spur at tt is reported as the bound that the
floor sets. At the other corners the ripple stands 17 to 45 dB above the floor.
The twin-T attenuates 25 MHz by 78 dB at tt and by 20.5 dB at the worst corner
(notch bench). A loop corner took 47 to 65 minutes of one core on this machine,
with seven simulations running at once (design note "Loop bench over its time limit").

![Lock at tt](doc/plots/lock_tt.png)

![Loop filter response at tt](doc/plots/notch_tt.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| pfd | cells/pfd.spice | ref_in fb en up upb dn dnb refb vdd vss |
| cp | cells/cp.spice | up upb dn dnb out hold ibias en preset vdd vss |
| lf | cells/lf.spice | in cap out vss |
| vco | cells/vco.spice | vctrl band0 band1 en ck ck_out vdd vss |
| presc | cells/presc.spice | ck en ck2 vdd vss |
| divider | rtl/divider.sv | ck2 refb en n[5:0] fb preset (packed as in[8:0], out[1:0]) |
| top level | cells/krespur.spice | ref_in ibias en band0 band1 n5..n0 clk_out vdd vss |

## Setup and test

The machine needs ngspice 45, Verilator, the IHP SG13G2 PDK in `$PDK_ROOT` and
the `signoff` command. `signoff` is the project's sign-off tool and is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

```
python3 -m pip install -r requirements.txt && make
make test
```

`make` regenerates the sizing tables and builds the divider's co-simulation
library. `make test` runs the unit tests and then `signoff run` on
signoff/krespur.toml. `make relock` runs the relock transients at tt, which are
too long for CI, and writes its results to the page "Relock at tt" in doc/.
