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

Figures from two `.ci/run`s, each `signoff run` at four corners with 30
fixed-seed samples a corner for the pump mismatch and the twin-T: the
schematic in the run of commit 748ee05, before the core was drawn, and the
extracted core in the run of commit 30de99b (pfd, cp and lf from their folded
extractions, the VCO and prescaler from their schematics). The worst of the
four corners is given for each. The model rows are estimates from .noise.
The datasheet (doc/datasheet.md) gives every row at every corner.

| Row | Limit | Schematic, worst corner | Extracted core, worst corner | Bench |
|---|---|---|---|---|
| Reach of 580 MHz | at least 0 MHz | 35.0 MHz (ss_cold) | 35.0 MHz (ss_cold), VCO schematic | tune bench |
| Reach of 920 MHz | at least 0 MHz | 14.2 MHz (ss_cold) | 14.2 MHz (ss_cold), VCO schematic | tune bench |
| Reach of 580 MHz, ff at 1.08 V and 125 C | at least 0 MHz | 42.1 MHz | 42.1 MHz, VCO schematic | tune bench |
| Pump mismatch, 30 samples | at most 5% | 4.59% (ss_cold) | 4.59% (ss_cold) | cp bench |
| Pump systematic mismatch | at most 1% | 0.22% (ss_cold) | 0.30% (ss_cold) | cp bench |
| Pump systematic mismatch, ff at 1.08 V and 125 C | at most 1% | 0.25% | 0.30% | cp bench |
| Pump source devices' margin | at least 50 mV | 57.7 mV (ss_cold) | 51.1 mV (ss_cold) | cp bench |
| Pump current for out +-40 mV | at most 2% | 1.65% (ss_hot) | 1.68% (ss_hot) | cp bench |
| Pump stack headroom | at least 0 mV | -121.7 mV (ss_hot), open | -116.6 mV (ss_hot), open | cp bench |
| Charge at zero offset | at most 10 fC | 7.3 fC (ss_cold) | 7.3 fC (ss_cold) | pumpgain bench |
| Pump gain slope error | at most 15% | 9.5% (ff_cold) | 14.6% (ss_hot) | pumpgain bench |
| Pump gain slope error, ff at 1.08 V and 125 C | at most 15% | 16.7% (`signoff sim`, 4cb6ab3) | 19.4%, open | pumpgain bench |
| Core coupling into vctrl and the twin-T | at most 100 aF | | 0.011 aF (ss_hot) | coupling bench, core configuration |
| Replica loop phase margin | at least 60 deg | 70.8 deg (ff_cold) | 71.5 deg (ff_cold), cp_core schematic | replica bench |
| Phase margin at N = 24 | at least 45 deg | 50.3 deg (tt) | 50.2 deg (tt) | model bench |
| Phase margin at N = 36 | at least 45 deg | 50.2 deg (ff_cold) | 50.0 deg (ff_cold) | model bench |
| Integrated jitter | at most 8 ps | 19.9 ps (ss_cold), open | 20.5 ps (ss_cold), open | model bench |
| Twin-T at 25 MHz, 30 samples | at most -18 dB | -20.5 dB (ff_cold) | -20.7 dB (ss_hot) | notch bench |
| Divider bench, every word and word changes | 0 failures | | 0 (Icarus and Verilator, RTL) | divider bench |
| Unknown divider outputs after reset | 0 | | 0 (Icarus, RTL) | divider bench |
| Divider setup slack at 1.0 ns, 5% derate | at least 0 ns | | 0.103 ns (routed, `signoff sim` of caa14e2) | flow bench |
| Divider hold slack | at least 0 ns | | 0.116 ns (routed, `signoff sim` of caa14e2) | flow bench |
| Divider routing and antenna violations | 0 | | 0 (`signoff sim` of caa14e2) | flow bench |

The loop bench at N = 32, extracted core (run of 30de99b), with the schematic
(run of 748ee05) in brackets:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Lock time from cold start | at most 4 us | 2.45 (2.49) us | 2.07 (2.11) us | 1.76 (1.88) us | 1.86 (1.82) us |
| Frequency error after lock | at most 0.1% | 0.025% | 0.009% | 0.007% | 0.005% |
| Reference spur | at most -45 dBc | -81.9 (-85.0) dBc, bound | -61.5 (-62.0) dBc | -69.6 (-65.9) dBc | -71.2 (-68.3) dBc |
| Spurs at 2 and 3 times fref | at most -45 dBc | -52.2 (-51.1) dBc | -53.6 (-52.7) dBc | -58.1 (-55.0) dBc | -62.0 (-60.7) dBc |
| Spur window after lock | at least 0 us | 0.15 (0.11) us | 0.53 (0.49) us | 0.84 (0.72) us | 0.74 (0.78) us |
| Spur window, halves | at most 1 dB | 8.9 (10.9) dB, open | 2.1 (2.3) dB, open | 3.1 (2.6) dB, open | 0.8 (1.2) dB |
| Ripple over the 12.5 MHz floor | at least 10 dB | 8.7 (18.1) dB, open | 45.3 (45.0) dB | 26.5 (26.5) dB | 26.1 (48.6) dB |
| Even/odd output periods | at most 1 ps | 0.12 (0.17) ps | 0.09 (0.14) ps | 0.29 (0.28) ps | 0.01 (0.07) ps |
| Supply current at 800 MHz | at most 2.5 mA | 2.02 (2.02) mA | | | |
| Locked vctrl | 0.3 to 0.75 V | 0.368 V | 0.506 V | 0.452 V | 0.619 V |
| Peak after enable | | 945.7 (947.6) MHz | 803.7 MHz | 806.0 MHz | 806.9 MHz |

The loop bench also runs the lock model (krespur/lockmodel.py, design note
"Lock model") from its own short pump, filter and VCO runs, and prints the
output's periodic edge error, each edge's time error against an ideal clock
folded over one reference period, for the datasheet. Neither has run in CI
yet. The figures below apply the bench's code to the loop runs of the
`.ci/run` of commit 30de99b (transistors, extracted core), with the model's
own runs made from this tree (tools/lock_compare.py).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Lock time, transistors | at most 4 us | 2.4545 us | 2.0652 us | 1.7595 us | 1.8587 us |
| Lock time, model | | 2.4389 us | 2.1271 us | 1.9138 us | 1.8218 us |
| Model against transistors | at most 20% | 0.64% | 3.00% | 8.77% | 1.99% |
| Periodic edge error, peak to peak | | 3.28 ps | 1.73 ps | 1.60 ps | 1.81 ps |
| Periodic edge error, rms | | 0.74 ps | 0.48 ps | 0.34 ps | 0.36 ps |

In the run of 748ee05 the tune bench also printed the VCO's supply pushing
(schematic) in the band that holds 800 MHz, at 0.525 V control and vdd
+-50 mV: 342 MHz/V at tt, 697 MHz/V at
ss_hot, 1065 MHz/V at ss_cold and -264 MHz/V at ff_cold. The chip's supply
carries the converter's ripple, so this figure belongs in the datasheet.

The jitter estimate is set by the V-to-I's own noise referred to vctrl, 65 to
78% of it at the worst N in the model bench of the run of 800e6fe (design note
"V-to-I noise and the band switches").
The loop filter, 6.8 kohm and 90 pF with the twin-T, was chosen for the tail
with which the loop settles (design note "Loop filter set by its settling
tail"). At tt the loop starts 0.15 V above its locked vctrl, because 800 MHz
lies low in band 2, so it overshoots to 946 MHz and its spur window is still
settling at 3.6 us (loop bench, extracted core, run of 800e6fe). A preset at each corner's own locked level settles the window at ss_cold (0.38 dB) but still leaves 2.36 dB at tt, where hold ended preset 15 mV high, so the window needs a preset within about 5 mV and spur_window_settled stays unmet in this loop (loop bench on the extracted core of 4cb6ab3 with the preset divider edited, design note "Loop filter set by its settling tail"). In the `.ci/run` of d481cec the same tail put 1.40 uV at 12.5 MHz on vctrl at tt, 8.70 dB under the 3.8 uV at 25 MHz, so spur_floor is open there too. The pump's stack headroom is out of reach at ss_hot, where
two devices at Vdsat and a switch do not fit in 0.3 V, and its output current
is held instead.

Relock at tt, from `make relock` with the loop deck's trapezoidal integration
of commit "PFD on true single-phase flip-flops with keepers" (schematic): the
loop relocked 2.61 us after 500 ns of en low and 3.19 us after the reference
stopped for 1 us, against 4 us. It has not been run on the present circuit.

![Loop filter response at tt](doc/plots/notch_tt.png)

## Layout

The core (pfd, cp and lf with the routes between them) is drawn with gdstk on
the PDK's PCells (krespur/layout/, design notes "PFD layout", "Charge pump
layout", "Loop filter layout" and "Core layout"). Each drawn cell passes DRC
and LVS in its own configuration with one row on its extraction, and the main
configuration simulates every drawn cell from Magic's extraction with its gate
fingers folded back into the schematic's devices (tools/fold.py, `make
folded`). The VCO and prescaler are not drawn and are simulated from their
schematics.

| Cell | Size | Devices, Magic / folded | Own row | Figure, extracted |
|---|---|---|---|---|
| pfd | 77.9 x 18.8 um | 78 / 78 | pfd_hold, at most 50 mV | 5.3 to 7.7 mV |
| cp | 202.5 x 82.4 um | 170 / 75 | pump_q0, at most 10 fC | 7.21 fC (ss_cold), with pfd and lf extracted |
| lf | 345.6 x 262.3 um | 27 / 10 | notch_null, 24 to 26 MHz | 24.86 MHz |
| core | 399.4 x 392.5 um | 275 / 163 | core_coupling, at most 100 aF | 0.011 aF (ss_hot) |

The figures are from the `.ci/run` of commit 800e6fe (each block's own
configuration, extracted layout), and the device counts from `make folded` of
that commit; Magic's counts include the dummies, resistors and capacitor units.
In the same run the layout fault refb_beside_vctrl (refb run beside vctrl)
raised core_coupling to 1473 aF and was caught. With the core extracted, the
pump's slope error at ss_cold rose from 9.1% to 16.2% against 15%. The cause
was coupling between the pump's up and down control spines, and with them
drawn apart it is 10.7% at ss_cold, 10.0% at ff_cold and 14.6% at ss_hot
(`signoff sim signoff/krespur.toml pumpgain --corner CORNER`, extracted pfd, cp
and lf; design note "Pump gain slope on the extracted pump"). The narrow
cascode fingers that first cost the pump its source margin were widened
(design note "Pump source margin lost to narrow cascode fingers").

![Core layout](doc/plots/core_layout.png)

The core as drawn by `make layout` (lf at the bottom left, cp above it, pfd at
the top), plotted by tools/plots.py (`make plots`) from build/layout/core.gds.

## Blocks

| Block | File | Ports |
|---|---|---|
| pfd | cells/pfd.spice | ref_in fb en preset up upb dn dnb refb vdd vss |
| cp | cells/cp.spice | up upb dn dnb out hold ibias en preset vdd vss |
| lf | cells/lf.spice | in cap out vss |
| core | cells/core.spice | ref_in fb en preset ibias vctrl refb vdd vss |
| vco | cells/vco.spice | vctrl band0 band1 en ck ck_out vdd vss |
| presc | cells/presc.spice | ck en ck2 vdd vss |
| divider | rtl/divider.sv | ck2 refb en n[5:0] fb preset (packed as in[8:0], out[1:0]) |
| top level | cells/krespur.spice | ref_in ibias en band0 band1 n5..n0 clk_out vdd vss |

## Setup and test

The machine needs ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 PDK in `$PDK_ROOT` and
the `signoff` command. `signoff` is the project's sign-off tool and is not part
of this repository. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in
signoff/pending.

```
python3 -m pip install -r requirements.txt && make
make test
```

`make` regenerates the sizing tables and builds the divider's co-simulation
library. `make layout` draws pfd, cp, lf and the core into build/layout/ with
gdstk on the PDK's PCells (through the klayout Python module), and `make
folded` extracts each with `signoff extract` and folds its gate fingers.
`make test` runs the unit tests, draws, extracts and folds, and then runs
`signoff run` on each drawn block's own configuration (signoff/pfd.toml,
signoff/cp.toml, signoff/lf.toml and signoff/core.toml: DRC, LVS, extraction
and one row on the block, with the core's planted layout fault) side by side
with signoff/krespur.toml, whose verdict comes last. That configuration also
runs the divider's self-checking bench in Icarus and Verilator, its reset test
in Icarus, and the divider through the PDK's stock OpenROAD flow
(benches/flow.py, design note "Divider bench, reset test and flow"). `make relock` runs the relock transients at tt, which are
too long for CI, and writes its results to the page "Relock at tt" in doc/.
