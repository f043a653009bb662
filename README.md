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

Figures from the schematic (no layout is drawn yet), from the `.ci/run` of
commit "Loop bench stops at 3.6 us, 25 reference periods after a lock that the
held preset brings earlier" (`signoff run`, four corners, 30 fixed-seed samples
a corner for the pump mismatch). The tt column is its tt run, the last column
the worst of its four corners. The model rows are estimates from .noise.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| Reach of 580 MHz | at least 0 MHz | 138.9 MHz | 51.8 MHz (ss_hot) | tune bench, schematic |
| Reach of 920 MHz | at least 0 MHz | 164.1 MHz | 29.9 MHz (ss_cold) | tune bench, schematic |
| Pump mismatch, 30 samples | at most 5% | 3.51% | 4.49% (ss_cold) | cp bench, schematic |
| Pump systematic mismatch | at most 1% | 0.16% | 0.68% (ss_hot) | cp bench, schematic |
| Pump source devices' margin | at least 50 mV | 72.5 mV | 57.7 mV (ss_cold) | cp bench, schematic |
| Pump current for out +-40 mV | at most 2% | 0.59% | 1.57% (ss_hot) | cp bench, schematic |
| Pump stack headroom | at least 0 mV | -36.4 mV | -121.7 mV (ss_hot), open | cp bench, schematic |
| Charge at zero offset | at most 10 fC | | 7.2 fC (ss_cold) | pumpgain bench, schematic |
| Replica loop phase margin | at least 60 deg | 69.0 deg | 68.1 deg (ff_cold) | replica bench, schematic |
| Phase margin at N = 24 | at least 45 deg | 52.2 deg | 50.7 deg (ff_cold) | model bench, schematic |
| Phase margin at N = 36 | at least 45 deg | 53.2 deg | 51.3 deg (ff_cold) | model bench, schematic |
| Integrated jitter | at most 8 ps | 47.2 ps | 60.9 ps (ss_hot), open | model bench, schematic |
| Twin-T at 25 MHz | at most -18 dB | -77.6 dB | -20.5 dB (ff_cold) | notch bench, schematic |

In that run the loop bench simulated every corner and then stopped on a
rounding fault before its analysis (its window ended 0.3 fs past the data).
The loop rows below come from those waveforms, analysed afterwards by the
bench's own code as fixed in commit "Loop bench ends its spur window on the
run's last time point", with its VCO gain runs at the locked vctrl.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Lock time from cold start, N = 32 | at most 4 us | 1.82 us | 1.38 us | 1.89 us | 2.07 us |
| Frequency error after lock | at most 0.1% | 0.012% | 0.008% | 0.020% | 0.013% |
| Reference spur | at most -45 dBc | -88.4 dBc (floor bound) | -62.0 dBc | -58.6 dBc | -60.3 dBc |
| Spurs at 2 and 3 times fref | at most -45 dBc | -55.5 dBc | -55.6 dBc | -51.0 dBc | -55.7 dBc |
| Spur window, halves | at most 1 dB | 3.4 dB, open | 1.5 dB, open | 4.3 dB, open | 5.8 dB, open |
| Ripple over the 12.5 MHz floor | at least 10 dB | -0.8 dB, open | 30.5 dB | 58.8 dB | 37.6 dB |
| Even/odd output periods | at most 1 ps | 0.09 ps | 0.03 ps | 0.48 ps | 0.16 ps |
| Supply current at 800 MHz | at most 2.5 mA | 2.09 mA | | | |
| Locked vctrl | 0.3 to 0.75 V | 0.551 V | 0.478 V | 0.439 V | 0.521 V |

The jitter estimate is set by the V-to-I's own noise referred to vctrl, 65 to
96% of it at the worst N (design note "Jitter over its limit, set by the
V-to-I's noise"), so the loop filter and pump current were left as they were.
The pump's stack headroom is out of reach at ss_hot, where two devices at Vdsat
and a switch do not fit in 0.3 V, and its output current is held instead. The
loop bench stops at 3.6 us, and its spur window is still settling there (design
note "Loop bench over its time limit").

Relock at tt, from `make relock` with the loop deck's trapezoidal integration
of commit "PFD on true single-phase flip-flops with keepers" (schematic): the
loop relocked 2.61 us after 500 ns of en low and 3.19 us after the reference
stopped for 1 us, against 4 us. It has not been run on the present circuit.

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
