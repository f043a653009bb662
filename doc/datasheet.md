# krespur datasheet

## Loop filter

The loop filter `lf` is passive. The damping resistor R runs from the pump's
output (in) to the capacitor node (cap), and the main capacitor C runs from cap
to vss. A twin-T notch runs from in to the VCO's control input (out). Its
resistive arm is Rn, Rn with 2Cn to vss at their joint (mr), and its capacitive
arm is Cn, Cn with Rn/2 to vss at their joint (mc).

With the twin-T unloaded, the transimpedance from the pump's current to out is

```
            (1 + sCR) (1 + s^2 Cn^2 Rn^2)
F_N(s) = -----------------------------------------------------------------
         s [C Cn^2 Rn (Rn + 4R) s^2 + 4 Cn (CR + C Rn + Cn Rn) s + C + 4 Cn]
```

and without the twin-T it is F(s) = (1 + sCR) / (sC). F_N(s) is solved from
the node equations of Sumi, Obote and Tsukutani, "A Study on the PLL
Frequency Synthesizer with Notch Filter for the Purpose of Suppressing
Spurious Radiation", section 3-1 (equations 6 to 19), because its equation 21
is not legible in the available text. The matrix of its equation 19 is the one
solved. Its equation 12 carries I2 + I4 through 2Cn, where the matrix and the
circuit carry I2 - I4. krespur/loopmodel.py holds F_N(s) as
`notch_lpf_impedance` and F(s) as `lpf_impedance`. The model's tests compare
F_N(s) with the model's own nodal filter and with the matrix of equation 19,
solved numerically, at eight frequencies from 10 kHz to 100 MHz.

The numerator keeps the series RC's zero and the notch's pair of zeros on the
imaginary axis, so the null stays at

```
f_notch = 1 / (2 pi Rn Cn)
```

whatever R and C are. Far below the null the twin-T's input adds 4Cn to C.

### Element values

The values below are read from the lf netlist that `make folded` writes
(build/folded/lf.spice, Magic's extraction of the drawn filter at commit
30de99b) and converted with the PDK's typical rppd sheet resistance, end
resistance and width bias, and its typical cap_cmim area and edge capacitance.
Each conversion agrees within 0.01% with ngspice's .op or .ac of the device
alone at tt.

| Element | Devices | Drawn | Value, typical |
|---|---|---|---|
| R | xr | rppd, 2 um by 52.34 um | 6.80 kohm |
| C | xc | 16 cap_cmim units of 61.17 um by 61.17 um | 89.96 pF |
| Rn | xrn1, xrn2 | rppd, 2 um by 65.42 um each | 8.49 kohm each |
| Rn/2 | xrh1, xrh2 in parallel | two Rn units | 4.24 kohm |
| Cn | xcn1, xcn2 | cap_cmim, 22.31 um by 22.31 um each | 0.750 pF each |
| 2Cn | xcn2a, xcn2b in parallel | two Cn units | 1.500 pF |
| Wiring | 41 extracted capacitors | | 415 fF in all, 213 fF of it from cap to vss |

With these values F_N(s) has its zero at 260 kHz, its notch zeros at
24.99 MHz, and its poles at 0, 3.93 MHz and 39.1 MHz. The VCO's input
(0.2 pF on out) and the wiring are outside F_N(s). The model's nodal network
of the whole extracted filter with the VCO's input nulls at 24.86 MHz, as the
notch bench found on the extracted layout (design note "Loop filter layout").
It differs from F_N(s) by -0.09 dB and -1.9 deg at 1 MHz, near the loop's
crossover, so the phase-margin maps of this loop use that network and not
F_N(s).

The corners move rppd and cap_cmim by about 10% each. The model bench fits the
nodal filter to lf's own .ac at each corner. Relative to its fit at tt, it puts rppd at
x1.122 at ss_hot, x1.090 at ss_cold and x0.891 at ff_cold, and cap_cmim at
x1.101, x1.100 and x0.899 (model bench, `.ci/run` of commit 30de99b, extracted
filter).

## Phase-margin maps

Each map gives the phase margin of the open loop

```
G(s) = Icp Z(s) Kvco e^(-s T/2) / (N s)
```

over a grid of the damping resistor R and the main capacitor C, with every
other value held. Z(s) is the filter's transimpedance from in to out, Kvco is
in Hz/V and T/2 is the sampling delay of the PFD. The margin is taken at the
first frequency at which |G| falls through 1, from the phase unwrapped from
1 kHz. Every figure in this section comes from the model. The maps are written
by tools/pm_map.py, whose command line is the first line of each file, and are
kept in doc/maps/. Rows are C in pF and columns R in kohm.

### The published loop

doc/maps/paper_plain.csv (series RC alone) and doc/maps/paper_notch.csv (with
the twin-T, F_N(s)) take the loop of Table 1 of the notch paper named above
(doc/maps/paper_table1.toml): Kp 127.324 uA/rad, Kvco 62.83 Mrad/s/V, D 5,
Rn 1 kohm and Cn 15.9 pF, with no sampling delay, as in its section 4.

| R | C | Filter | Published | Model |
|---|---|---|---|---|
| 3 kohm | 700 pF | series RC | 80 to 85 deg (Fig. 6) | 84.36 deg |
| 3 kohm | 700 pF | with twin-T | 40 to 45 deg (Fig. 7) | 41.82 deg |
| 3 kohm | 2.8 nF | series RC | 85 to 90 deg (section 4-3) | 88.58 deg |
| 3 kohm | 2.8 nF | with twin-T | 45 to 50 deg, about 46 deg (section 4-3) | 45.20 deg |

The paper finds that below about 550 pF no R gives 45 deg with the twin-T. In
the model the best R gives 45 deg down to 517 pF (1.99 kohm there), and the
map's rows show the margin rising with R to a peak between 1 and 2.5 kohm and
falling beyond it. The model's tests hold these four points to the published
ranges.

Table 1 gives the null as 1 MHz, but its Rn and Cn put it at 10.0 MHz. The
margins above follow Rn and Cn as printed. With Cn of 159 pF, which would put
the null at 1 MHz, the loop at 3 kohm and 2.8 nF keeps only 5.6 deg, with its
crossover at 211 kHz. That crossover is near the 200 kHz that section 4-3 reads
from its Fig. 15, whereas the loop of the maps crosses over at 569 kHz.

### This loop

doc/maps/krespur_CORNER_nN.csv gives the margin of this loop at each corner
for N = 24 and N = 36, over R from 1.2 to 12.4 kohm and C from 10 to 290 pF
(doc/maps/krespur_grid.toml). The filter is the extracted lf above, as a nodal
network with every extracted wiring capacitor and 0.2 pF of VCO input on out.
R and C are typical values, and every rppd and cap_cmim, the swept R and C
included, is scaled by the corner's factor from the section above. Icp (the
mean of the pump's up and down currents) and Kvco at that N come from the model
bench's printout at the same corner in the `.ci/run` of commit 30de99b. The
sampling delay is 20 ns.

At the drawn point (R 6.80 kohm, C 89.96 pF) the generator's margin lies 0.11
to 0.16 deg above the model bench's own, which takes lf's .ac directly. The
model bench's margins in the table are those that the sign-off report of the
same run holds for pm_n24 and pm_n36 (worst 50.15 deg at N = 24, tt, and
49.99 deg at N = 36, ff_cold, against the specification's 45 deg).

| Corner | N | Icp | Kvco | Margin, drawn point | Model bench | Crossover | R for 45 deg at 90 pF |
|---|---|---|---|---|---|---|---|
| tt | 24 | 31.08 uA | 769.5 MHz/V | 50.31 deg | 50.15 deg | 1.03 MHz | 4.4 to 9.2 kohm |
| tt | 36 | 31.08 uA | 942.2 MHz/V | 51.74 deg | 51.60 deg | 0.86 MHz | 5.2 to 11.6 kohm |
| ss_hot | 24 | 31.54 uA | 535.5 MHz/V | 52.06 deg | 51.92 deg | 0.82 MHz | 4.4 to 10.8 kohm |
| ss_hot | 36 | 31.54 uA | 659.6 MHz/V | 53.12 deg | 52.99 deg | 0.69 MHz | 5.2 to 12.4 kohm or more |
| ss_cold | 24 | 30.49 uA | 625.9 MHz/V | 51.32 deg | 51.18 deg | 0.89 MHz | 4.4 to 10.0 kohm |
| ss_cold | 36 | 30.49 uA | 507.8 MHz/V | 52.62 deg | 52.51 deg | 0.52 MHz | 5.2 to 12.4 kohm or more |
| ff_cold | 24 | 31.47 uA | 800.5 MHz/V | 50.43 deg | 50.29 deg | 1.00 MHz | 5.2 to 10.8 kohm |
| ff_cold | 36 | 31.47 uA | 1278.1 MHz/V | 50.15 deg | 49.99 deg | 1.06 MHz | 5.2 to 10.8 kohm |

The last column lists the grid's R values (0.8 kohm apart) whose margin is at
least 45 deg in the 90 pF row. In that row the best margin is 50.3 to
55.7 deg, and the drawn R is the best grid value or one step below it on every
map except ss_cold at N = 36, whose best lies at 9.2 kohm. More margin needs
more C, and the best margin on the grid rises to 64 to 68 deg at 290 pF. At
70 pF some R still gives 46.6 to 52.3 deg, at 50 pF only ss_cold at N = 36
reaches 45 deg, and at 10 pF no R gives more than 14 deg, with the loop
unstable up to R of 5.2 to 6.8 kohm. This is the published result restated for
an on-chip capacitor.
