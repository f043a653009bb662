# krespur datasheet

krespur is an integer-N charge-pump PLL in IHP SG13G2. It multiplies a 25 MHz
reference by an even N from 24 to 36 and delivers 600 to 900 MHz to the
counter of a multiphase DPWM. Its loop filter is a series RC followed by a
passive twin-T notch tuned to 25 MHz, all on chip in rppd and cap_cmim, so the
ripple that the pump leaves at the reference rate is taken out before it
reaches the VCO. A spur at the reference offset would otherwise appear as a
periodic edge error in every phase of the DPWM.

The loop is built from a tri-state PFD with a reset delay, a source-switched
charge pump with cascoded mirrors and a replica-bias amplifier, the filter, a
five-stage current-starved ring VCO with a V-to-I converter and two band
switches, a TSPC divide-by-2 prescaler and a programmable divider in
SystemVerilog. The divider divides the prescaled clock by M = N/2.

Figures in this datasheet name their source: the model (Python, with
parameters from block simulations at the same corner), the schematic, or the
extracted layout. Unless a section says otherwise they come from the `.ci/run`
of commit 30de99b, in which pfd, cp and lf were simulated from their folded
extractions and the VCO and prescaler from their schematics. The divider's
flow figures come from `signoff sim signoff/krespur.toml flow` of commit
caa14e2, because the flow bench of that CI run stopped on a make race (design
note "Divider flow under make's job server").

## Operation

While en is low the ring and the pump are stopped, vctrl is held at 0 V, and
the PFD and the divider are in reset. When en rises, the divider holds preset
for eight reference periods. During preset the pump drives the filter's main
capacitor through hold to a level near the middle of the control range and
the PFD is held in reset, so the loop starts from that level. After preset
the PFD compares the reference with the divider's fb and the loop locks.

en must rise after vdd is within 1.08 to 1.32 V and ibias flows, and the lock
time is counted from en rising. A preset made while the supply is still rising
does not set the filter's level, so with en tied to a supply that rises over
microseconds the loop locks later than the lock time allows.

The band word is static and is chosen for each corner and target. For a
target f the band is the one that maximises min(f / f(0.3 V), f(0.75 V) / f),
and no band is chosen where that margin is under 3%. The word holds its
target near the temperature at which it is chosen. Held while the temperature
moves across -40 to 125 C it can leave the target outside the band, so it is
chosen again when the temperature moves.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref_in | input | 25 MHz reference, driven through 50 ohm |
| ibias | input | 20 uA bias current, sunk by the bench |
| en | input | enable, active high, raised after vdd is in range |
| band0, band1 | input | static VCO band word |
| n5 to n0 | input | divide word N; N outside 24 to 36 is clamped and odd N is rounded down |
| clk_out | output | output clock, drives a sg13g2_buf_8 clock buffer |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference frequency | | 25 | | MHz |
| Bias current | | 20 | | uA |
| Divide word N (even) | 24 | | 36 | |
| Output frequency | 600 | | 900 | MHz |
| Output load | | sg13g2_buf_8 with 100 fF | | |

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C), ss_cold (1.08 V,
-40 C) and ff_cold (1.32 V, -40 C). The slow corners take the resistors,
capacitors and bipolar devices at their worst-case models, the fast corner at
their best-case models.

## Characteristics

Each row of the specification at each corner, N = 32 where the row does not
name N. Lock and spur figures are from the loop bench (the whole circuit from
cold start, extracted core), the phase margins and jitter from the model bench
(model, with the extracted pump and filter), the reach from the tune bench
(VCO schematic), and the pump mismatch from the cp bench (extracted pump, the
worst of the nominal run and 30 fixed-seed mismatch samples a corner).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Lock time from cold start | at most 4 us | 2.45 us | 2.07 us | 1.76 us | 1.86 us | extracted core |
| Frequency error after lock | at most 0.1% | 0.025% | 0.009% | 0.007% | 0.005% | extracted core |
| Reference spur | at most -45 dBc | -81.9 dBc (bound) | -61.5 dBc | -69.6 dBc | -71.2 dBc | extracted core |
| Reference spur, stretch | at most -55 dBc | met | met | met | met | extracted core |
| Phase margin, N = 24 | at least 45 deg | 50.2 deg | 51.9 deg | 51.2 deg | 50.3 deg | model |
| Phase margin, N = 36 | at least 45 deg | 51.6 deg | 53.0 deg | 52.5 deg | 50.0 deg | model |
| Reach of 580 MHz, margin | at least 0 MHz | 75.3 MHz | 86.3 MHz | 35.0 MHz | 146.4 MHz | schematic |
| Reach of 920 MHz, margin | at least 0 MHz | 179.8 MHz | 95.7 MHz | 14.2 MHz | 157.2 MHz | schematic |
| Pump up/down mismatch, 0.3 to 0.75 V | at most 5% | 3.59% | 3.03% | 4.59% | 4.34% | extracted pump |
| Supply current at 800 MHz | at most 2.5 mA | 2.02 mA | | | | extracted core |
| Integrated jitter, 10 kHz to 100 MHz | at most 8 ps | 19.7 ps | 20.3 ps | 20.5 ps | 17.7 ps | model, unmet |
| Integrated jitter, stretch | at most 4 ps | unmet | unmet | unmet | unmet | model |
| Model lock time against the transistors | at most 20% | 0.64% | 3.00% | 8.77% | 1.99% | model and extracted core |

The lock model's figures were made with the loop bench's own code on the
loop runs of that CI run (tools/lock_compare.py), before the bench printed
them itself (design note "Lock model").

The spur figure at tt is the bound that the 12.5 MHz numerical floor sets,
because the 25 MHz ripple there (3.8 uV) lies only 8.7 dB over it (see
Reference spur). The jitter row is out of reach with the present V-to-I and
ring. The supply current at ss_hot, ss_cold and ff_cold (1.71, 1.48 and
3.13 mA) is not a row of the specification, which names the typical corner.

## VCO bands

Free-running frequency in MHz at four control voltages (tune bench, VCO
schematic with the prescaler and the output buffer as loads), and the band
that the loop bench chooses for 800 MHz.

| Corner | Band | 0.30 V | 0.45 V | 0.60 V | 0.75 V |
|---|---|---|---|---|---|
| tt | 0 | 404 | 492 | 582 | 647 |
| tt | 1 | 505 | 614 | 727 | 809 |
| tt | 2 (800 MHz) | 740 | 877 | 1012 | 1108 |
| tt | 3 | 954 | 1107 | 1255 | 1358 |
| ss_hot | 0 | 381 | 445 | 502 | 540 |
| ss_hot | 1 | 494 | 578 | 653 | 702 |
| ss_hot | 2 (800 MHz) | 674 | 768 | 850 | 902 |
| ss_hot | 3 | 824 | 923 | 1008 | 1061 |
| ss_cold | 0 | 318 | 379 | 441 | 463 |
| ss_cold | 1 | 383 | 457 | 532 | 558 |
| ss_cold | 2 | 545 | 637 | 727 | 759 |
| ss_cold | 3 (800 MHz) | 697 | 800 | 899 | 934 |
| ff_cold | 0 | 411 | 519 | 639 | 726 |
| ff_cold | 1 (800 MHz) | 500 | 634 | 783 | 891 |
| ff_cold | 2 | 763 | 942 | 1132 | 1265 |
| ff_cold | 3 | 1019 | 1229 | 1445 | 1592 |

The VCO gain at the locked level is 910 MHz/V at tt, 570 at ss_hot, 724 at
ss_cold and 864 at ff_cold (loop bench).

The VCO's supply pushing, with vdd stepped by +-50 mV at 0.525 V of control in
the band that holds 800 MHz with the most margin (tune bench, VCO schematic),
is 342 MHz/V at tt (band 2), 697 MHz/V at ss_hot (band 2), 1065 MHz/V at
ss_cold (band 3) and -264 MHz/V at ff_cold (band 1). Ripple on vdd therefore
reaches the output as frequency modulation without the loop's filtering above
its crossover, and the supply of the ring must be kept clean of the
converter's switching ripple.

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

## Jitter budget

The model bench sums the pump's, the filter's, the V-to-I's and the ring's
noise through the closed-loop transfer functions with the PFD's sampling
delay, and integrates the output phase noise from 10 kHz to 100 MHz. ngspice
has no periodic noise analysis, so each source is an estimate from .noise of
its block at the corner's bias. The shares are of the integrated phase-noise
power.

| Corner | N | Jitter | Pump | Filter | V-to-I | Ring | Crossover |
|---|---|---|---|---|---|---|---|
| tt | 24 | 19.7 ps | 16.2% | 8.7% | 70.7% | 4.4% | 1.03 MHz |
| tt | 32 | 19.3 ps | 15.7% | 7.8% | 70.8% | 5.7% | 0.92 MHz |
| tt | 36 | 17.7 ps | 17.6% | 8.4% | 67.6% | 6.3% | 0.86 MHz |
| ss_hot | 24 | 20.3 ps | 21.1% | 7.1% | 65.3% | 6.5% | 0.82 MHz |
| ss_hot | 32 | 18.6 ps | 22.2% | 6.5% | 61.7% | 9.6% | 0.67 MHz |
| ss_hot | 36 | 18.5 ps | 22.7% | 6.8% | 60.0% | 10.5% | 0.69 MHz |
| ss_cold | 24 | 20.5 ps | 15.8% | 5.0% | 72.6% | 6.5% | 0.89 MHz |
| ss_cold | 32 | 18.4 ps | 18.3% | 5.3% | 67.8% | 8.7% | 0.79 MHz |
| ss_cold | 36 | 18.9 ps | 13.9% | 2.9% | 71.6% | 11.6% | 0.52 MHz |
| ff_cold | 24 | 17.2 ps | 13.2% | 8.9% | 74.0% | 3.8% | 1.00 MHz |
| ff_cold | 32 | 17.7 ps | 11.2% | 6.6% | 78.0% | 4.2% | 0.83 MHz |
| ff_cold | 36 | 17.6 ps | 13.1% | 9.2% | 73.6% | 4.1% | 1.06 MHz |

The V-to-I's current noise moves every stage's current at once, and a
current-starved ring turns fractional current noise into fractional frequency
noise one for one, so the loop cannot filter it above its crossover near
1 MHz. The row needs a quieter bias chain and V-to-I, and then the pump and
filter chosen again.

## Lock transient

![Lock transient at tt](plots/lock_tt.png)

Output frequency averaged over each N output periods, vctrl and cp_out at tt
from cold start (loop bench, extracted core, `.ci/run` of 30de99b, plotted by
`make plots`). At tt 800 MHz lies low in band 2, so the loop starts about
0.15 V above its locked vctrl of 0.368 V, overshoots to 946 MHz and locks at
2.45 us. At the other corners it overshoots to 804 to 807 MHz.

The lock model (krespur/lockmodel.py) steps the loop from cold start with the
corner's own pump and preset currents from DC sweeps of cp, the extracted
filter's node equations and the VCO's frequency through five measured points
of the chosen band, and finds the lock time by the loop bench's rule. On the
loop runs of the `.ci/run` of 30de99b it gives:

| Corner | Band | Lock, extracted core | Lock, model | Error | Peak, extracted core | Peak, model |
|---|---|---|---|---|---|---|
| tt | 2 | 2.455 us | 2.439 us | 0.64% | 945.7 MHz | 946.1 MHz |
| ss_hot | 2 | 2.065 us | 2.127 us | 3.00% | 803.7 MHz | 803.5 MHz |
| ss_cold | 3 | 1.760 us | 1.914 us | 8.77% | 806.0 MHz | 811.2 MHz |
| ff_cold | 1 | 1.859 us | 1.822 us | 1.99% | 806.9 MHz | 806.8 MHz |

The error is largest at ss_cold, where the preset driver's tail bias comes up
slowly and the circuit ends its preset about 10 mV lower than the driver's DC
curve that the model takes (design note "Preset driver slow at ss_cold").

## Reference spur and edge error

The spur is computed from the 25 MHz ripple on vctrl over the last 25
reference periods of the run (2.6 to 3.6 us) and the corner's VCO gain, by the
small-angle sideband relation (spur = 20 log(Kvco A / 2 fref)). The 12.5 MHz
component of vctrl over the same window is the floor that the integration
leaves, and a ripple within 10 dB of it is replaced by the smallest that it
would resolve.

| Corner | Ripple at 25 MHz | Floor margin | Spur | 50 and 75 MHz spurs, worst | Even/odd periods |
|---|---|---|---|---|---|
| tt | 3.82 uV | 8.7 dB | -81.9 dBc (bound) | -52.2 dBc | 0.12 ps |
| ss_hot | 74.2 uV | 45.3 dB | -61.5 dBc | -53.6 dBc | 0.09 ps |
| ss_cold | 23.0 uV | 26.5 dB | -69.6 dBc | -58.1 dBc | 0.29 ps |
| ff_cold | 15.9 uV | 26.1 dB | -71.2 dBc | -62.0 dBc | 0.01 ps |

The window is not settled at tt, ss_hot and ss_cold: the ripple changes
between its two halves by 8.9, 2.1 and 3.1 dB against the 1 dB that the
project holds it to (0.8 dB at ff_cold), so these spurs and the edge error
below are those of a loop that is still settling, and can be higher once it
has settled. The spurs at 50 and 75 MHz lie above the reference spur,
because the notch takes out only the 25 MHz component.

The periodic edge error is the output's rising edges over the spur window
against an ideal clock of their mean period, folded over one reference period
(N = 32 output periods). It is the edge error that a DPWM phase sees from the
reference spur, its harmonics and the even/odd difference together (loop
bench's output edges of the `.ci/run` of 30de99b, measured by
measure.periodic_edge_error), of a loop still settling, like the spurs above:

| Corner | Peak to peak | rms |
|---|---|---|
| tt | 3.28 ps | 0.74 ps |
| ss_hot | 1.73 ps | 0.48 ps |
| ss_cold | 1.60 ps | 0.34 ps |
| ff_cold | 1.81 ps | 0.36 ps |

## Notch response

![Loop filter response at tt](plots/notch_tt.png)

vctrl over cp_out of the filter at tt (schematic of lf, `make plots`). The
notch lies at 24.86 MHz on the extracted filter at tt, and the twin-T passes
-20.7 dB or less at 25 MHz over 30 mismatch samples at every corner (notch
bench, extracted lf).

## Layout

![Core layout](plots/core_layout.png)

The core holds pfd, cp and lf with the routes between them, drawn with gdstk
on the PDK's PCells. Each drawn cell passes DRC and LVS in its own
configuration. The VCO and prescaler are not drawn yet.

| Cell | Size | Row on its extraction | Figure |
|---|---|---|---|
| pfd | 77.9 x 18.8 um | pfd_hold, at most 50 mV | 7.7 mV, worst corner |
| cp | 202.5 x 82.4 um | pump_q0, at most 10 fC | 7.21 fC (ss_cold) |
| lf | 345.6 x 262.3 um | notch_null, 24 to 26 MHz | 24.86 MHz |
| core | 399.4 x 392.5 um | core_coupling, at most 100 aF | 0.011 aF (ss_hot) |

The block figures are from the `.ci/run` of commit 800e6fe (each block's own
configuration, extracted layout), except pump_q0, from the run of 30de99b.

## Divider

| Figure | Value | Source |
|---|---|---|
| Self-checking bench, every word 0 to 63 and changes while running | 0 failures | Icarus and Verilator |
| Unknown outputs after reset | 0 | Icarus |
| Setup slack at 1.0 ns, slow and fast corners, 5% derate | 0.103 ns | stock OpenROAD flow, routed |
| Hold slack | 0.116 ns | stock OpenROAD flow, routed |
| Routing and antenna violations | 0 | stock OpenROAD flow |

## Open items

The rows that are not met stand in signoff/pending with their figures and
reasons: the integrated jitter (17.7 to 20.5 ps against 8 ps), the spur
window's settling and the 12.5 MHz floor at tt, the pump's stack headroom at
ss_hot, and the pump gain slope with fast transistors at 1.08 V and 125 C
(19.4% against 15%).
