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

RESULTS_TABLE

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
too long for CI, and writes doc/relock.md.
