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
            │ fb, preset   │ preset                                      vco_ck
            └── divider (RTL, M = N/2) ◄── ck2 ── presc (TSPC /2) ◄────────┘
```

## Results

Figures from the schematic (no layout is drawn yet), all from the `.ci/run` of
commit "Loop deck back on gear integration" (`signoff run`, four corners, 30
fixed-seed samples a corner for the pump mismatch). The tt column is its tt
run, the last column the worst of its four corners.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Lock time from cold start, N = 32 | 4 us | 2.60 us | 3.28 us (ss_cold) | loop bench, schematic |
| Frequency error after lock | 0.1% | 0.0100% | 0.032% (ss_cold) | loop bench, schematic |
| Reference spur | -45 dBc | -92.1 dBc | -56.2 dBc (ss_cold) | loop bench, schematic |
| Supply current at 800 MHz | 2.5 mA | 1.92 mA | judged at tt only (2.36 mA at ff_cold) | loop bench, schematic |
| Locked vctrl | 0.3 to 0.75 V | 0.498 V | 0.375 V (ss_cold) | loop bench, schematic |
| Reach of 580 MHz | 0 MHz | 122.9 MHz | 88.5 MHz (ss_hot) | tune bench, schematic |
| Reach of 920 MHz | 0 MHz | 117.0 MHz | 52.3 MHz (ss_hot) | tune bench, schematic |
| Pump mismatch, 30 samples | 5% | 3.06% | 3.84% (ss_cold) | cp bench, schematic |
| Replica loop phase margin | 60 deg | 77.9 deg | 75.6 deg (ff_cold) | replica bench, schematic |
| Phase margin at N = 24 and 36 | 45 deg | 51.9 deg (N = 24) | 50.5 deg (ff_cold, N = 24) | model bench, schematic |
| Integrated jitter | 8 ps | 47.1 ps | 58.7 ps (ss_hot) | model bench, schematic |

The two model rows come from `signoff sim` runs of the model bench at each
corner, not from the CI run. The jitter is set by the V-to-I's own noise (design
note "Jitter over its limit, set by the V-to-I's noise").

The 25 MHz ripple on vctrl stands 17 to 30 dB above the 12.5 MHz numerical
floor at every corner (20.4 dB at tt, where the twin-T attenuates 25 MHz by
78 dB), so every spur figure is resolved. The pump's stack headroom is still
short (-134 mV at ss_hot) and is on the pending list. A loop corner took 67 to
84 minutes of one core in that run, and the whole run about 90 minutes on
eight cores (design note "Loop bench over its time limit").

Relock at tt, from `make relock` with the loop deck's trapezoidal integration
of commit "PFD on true single-phase flip-flops with keepers" (schematic): the
loop relocked 2.61 us after 500 ns of en low and 3.19 us after the reference
stopped for 1 us, against 4 us.

The lock plot is the tt loop run of the same CI run.

![Lock at tt](doc/plots/lock_tt.png)

![Loop filter response at tt](doc/plots/notch_tt.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| pfd | cells/pfd.spice | ref_in fb en preset up upb dn dnb refb vdd vss |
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
