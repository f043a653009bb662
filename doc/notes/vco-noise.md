# V-to-I noise and the band switches

The V-to-I sets the ring's starving current through the diode xmpd at pb, and
every device that carries that current adds noise which the loop cannot tell
from vctrl. Referred to vctrl through the V-to-I's own gain, the first design
gave 87 nV/rtHz white at tt with its 1/f corner at 1.7 MHz, and the model bench
put the loop's jitter at 44 to 59 ps (note "Jitter over its limit, set by the
V-to-I's noise"). This note records the redesign, the figures of each attempt
and where the jitter stands.

## Design

The V-to-I keeps its topology: a fixed share, plus the NMOS input limited by
xmnt, less the PMOS input, summed into xmpd, whose copy xmpm feeds the NMOS
diode xmnd. Four changes lower its noise.

| Change | Devices | Reason |
|---|---|---|
| Long pb diode and copy, L 2 um, W 100 um | xmpd, xmpm | xmpd's 1/f noise was the largest term (101 nV/rtHz at 1 MHz, 319 nV/rtHz at 100 kHz, referred to vctrl) |
| Part of the fixed share from rppd, 43 of 224 uA at tt and 0.5 V | xrc, xmnc | a resistor has no 1/f noise and, at the same current, less thermal noise than a mirror |
| Reference i0 at four times its current | xrs, xmn1, xrpt, xmn0 | xmnc carries 3.3 times i0 instead of 7.8 times, and the reference's noise reaches pb multiplied by that ratio |
| Input devices, degeneration and xmen at twice their width or half their resistance | xmnin, xmnt, xrp, xmpin, xmen | twice the transconductance against the noise of the standing current, for the same pb swing |

xmnd stays at L 0.26 um, the length of the NMOS starvers, because at L 2 um nb
fell 50 mV below its former level at ss_cold and band 3 at 0.75 V ran at
716 MHz there against 980 MHz (hand runs of the loop bench's VCO deck,
schematic), as in the note "NMOS starving bias short at ss_cold". xmpd's W
was chosen so that pb follows the first design's pb within 7 mV at 0.3 V,
0.75 V and vdd at tt, ss_cold and ff_cold (operating points of the model
bench's vtoi deck), so the ring's current and its own noise stay as they were
for the same vctrl. A fixed share taken wholly from rppd grows with vdd - Vsg
over the corners, which left pb 16 mV higher at ss_cold than at tt against the first
design and cost band 3 its margin at ss_cold (attempt 1 below). With most of
it from a copy of i0 again, pb keeps the first design's spread.
The currents above come from the operating point of the model bench's vtoi
deck with the ring held (schematic, tt, band 1, vctrl 0.5 V).

A filter on the gate of xmnc was considered and rejected. Its resistor must be
large against the diode's 1/gm to filter at all, and then its own 4kTR sits on
the gate below the corner, so the filter adds more noise below 300 kHz than it
removes above it. A corner low enough to matter also delays the fixed share by
microseconds after en rises, against the 4 us lock time.

The band 1 switches xmsw2 to xmsw4 are 9.9 um (three 3.3 um fingers) instead of
6.6 um, so that their capacitors still follow the ring at ff, 1.08 V and
125 C (note "Crossed corners"). The wider switch makes the capacitors count
more at every corner, so bands 0 and 1 run lower everywhere. At 13.2 um band 0
fell below 296 MHz at ss_cold and 0.3 V, which the tune bench's window cannot
count.

## Results

Noise at pb referred to vctrl comes from the model bench's vtoi deck run by
hand with per-device output (schematic, band 1, vctrl 0.5 V, tt). The V-to-I
current is the pb diode's over 0.3 V, 0.75 V and vdd from the same deck.

| Design | White | 1/f corner | At 100 kHz | At 1 MHz | Largest at 1 MHz | Current at 0.3 V, 0.75 V, vdd | Input capacitance at 1 MHz |
|---|---|---|---|---|---|---|---|
| First | 86 nV/rtHz | 1.72 MHz | 368 nV/rtHz | 142 nV/rtHz | xmpd 1/f 101, xmn0 58 | 73, 120, 126 uA | 31 fF |
| Attempt 1 | 23 nV/rtHz | 0.27 MHz | 44 nV/rtHz | 26 nV/rtHz | xmpd 17, xrc 9 | 110, 183, 192 uA | 55 fF |
| Present | 42 nV/rtHz | 0.38 MHz | 92 nV/rtHz | 49 nV/rtHz | xmn0 23, xmpd 20, xmnc 17 | 154, 243, 254 uA | 55 fF |

At the same operating point the whole VCO draws 0.33 mA more than the first
design (held ring, tt, vctrl 0.5 V), within the 0.4 mA that the supply budget
leaves. The pole at pb falls from about 100 MHz to about 50 MHz, still far
above the loop's 1 MHz crossover.

### Attempt 1: fixed share from rppd alone, 13.2 um band switches

xmnc was replaced by xrc alone (about 5 kohm), the pb diode lengthened and
the inputs doubled as above, and xmsw2 to xmsw4 were 13.2 um (four fingers). The noise
was the lowest of the three (table above). The tune bench
(`signoff sim signoff/krespur.toml tune --corner C --out build/sim_tune_h_C`,
schematic) met both rows at ff_cold (reach_580 147.0 MHz, reach_920 84.4 MHz,
band 3 at 1898.8 MHz with vctrl at vdd, 1.2 MHz inside the current limit). At
ss_cold band 0 at 0.3 V ran below the 296 MHz that the bench can count, so
neither reach row was measured, and band 3 reached only 929 MHz at 0.75 V
(reach_920 9.4 MHz). The fixed share through rppd falls from tt to ss_cold by
more than i0 does (its current follows vdd - Vsg and the wcs resistors), and
the wide switches slowed the lower bands. At 0.75 V bands 0 and 1 ran at 434
and 519 MHz, against 536 and 678 MHz for the first design (`--out
build/sim_tune_base_ss_cold`, a run stopped after band 3 at 0.6 V).

### Attempt 2: fixed share split, i0 at four times, 13.2 um band switches

The present V-to-I with the 13.2 um switches. At the crossed corner (`signoff
sim signoff/krespur.toml tune --corner ff_cold --at vdd=1.08 --at temp=125
--out build/sim_tune_cross`, schematic) band 0 started at 510.6 MHz and both
rows held (reach_580 69.4 MHz, reach_920 30.7 MHz). At ss_cold
(`--out build/sim_tune_k_ss_cold`) band 0 at 0.3 V again ran below 296 MHz,
so neither row was measured, while band 3 reached 957.7 MHz (reach_920
37.7 MHz).

### Attempt 3: present design, 9.9 um band switches

Every VCO row holds on the schematic.

| Bench | Corner | Command output | Figures |
|---|---|---|---|
| tune | tt | build/sim_tune_l_tt | reach_580 77.9 MHz, reach_920 158.2 MHz, band 1 515.5 to 829.8 MHz |
| tune | ss_hot | build/sim_tune_l_ss_hot | reach_580 72.9 MHz, reach_920 70.4 MHz |
| tune | ss_cold | build/sim_tune_l_ss_cold | reach_580 20.4 MHz, reach_920 42.7 MHz, band 0 from 322.4 MHz |
| tune | ff_cold | build/sim_tune_l_ff_cold | reach_580 157.6 MHz, reach_920 137.2 MHz, band 3 at 1788 MHz with vctrl at vdd |
| tune | ff, 1.08 V, 125 C | build/sim_tune_cross_l | reach_580 33.2 MHz (band 0 from 546.8 MHz), reach_920 150.0 MHz, band 3 at 1568 MHz with vctrl at vdd |
| vtoi | ss_cold | build/sim_vtoi_l_ss_cold | smallest gain 13.5 uA/V, 132.0 to 191.8 uA over 0.3 to 0.75 V, 193.8 uA at vdd |
| vtoi | ff_cold | build/sim_vtoi_l_ff_cold | smallest gain 170.8 uA/V, 179.3 to 294.1 uA over 0.3 to 0.75 V, 325.7 uA at vdd |

Each ran as `signoff sim signoff/krespur.toml BENCH --corner C --out OUT`,
with `--corner ff_cold --at vdd=1.08 --at temp=125` for the crossed corner.
The ss_cold tune run and the tt model run below used an xmnc with the junction
areas of a 14.85 um device and an xmpd and xmpm with 0.34 um diffusion strips,
corrected to the drawn sizes before the other runs. The difference is a few fF
on pb, against the several pF of the starver gates.

The model bench (`signoff sim signoff/krespur.toml model --corner tt --out
build/sim_model_l_tt`, schematic and model) gives:

| N | Band | vctrl | Kvco | Crossover | Margin | Jitter | V-to-I | Ring | Filter | Pump | V-to-I white | Ring at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 24 | 1 | 0.414 V | 786 MHz/V | 1.12 MHz | 50.7 deg | 18.2 ps | 80.7% | 4.8% | 9.9% | 4.5% | 42.7 nV/rtHz | -103.4 dBc/Hz |
| 32 | 2 | 0.342 V | 917 MHz/V | 1.00 MHz | 52.5 deg | 17.9 ps | 80.9% | 6.2% | 8.6% | 4.2% | 45.7 nV/rtHz | -100.4 dBc/Hz |
| 36 | 2 | 0.447 V | 974 MHz/V | 0.95 MHz | 53.1 deg | 16.2 ps | 78.2% | 7.0% | 9.8% | 4.9% | 42.0 nV/rtHz | -100.0 dBc/Hz |

The first design gave 46.6 ps at tt (N = 32) on the same bench with the same
ring estimate (`--out build/sim_model_ring_tt`), so the jitter at tt fell by a
factor of 2.6. At ss_hot (`--corner ss_hot --out build/sim_model_l_ss_hot`)
the worst is 18.5 ps at N = 24 (58.7 ps with the first design), with 52.5 deg
of margin or more:

| N | Band | vctrl | Kvco | Crossover | Margin | Jitter | V-to-I | Ring | Filter | Pump | V-to-I white | Ring at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 24 | 1 | 0.462 V | 571 MHz/V | 0.91 MHz | 52.5 deg | 18.5 ps | 77.9% | 7.2% | 8.9% | 6.0% | 54.7 nV/rtHz | -102.6 dBc/Hz |
| 32 | 2 | 0.465 V | 616 MHz/V | 0.75 MHz | 54.8 deg | 16.8 ps | 74.3% | 10.8% | 8.4% | 6.4% | 54.8 nV/rtHz | -100.1 dBc/Hz |
| 36 | 3 | 0.374 V | 682 MHz/V | 0.74 MHz | 54.9 deg | 16.7 ps | 72.9% | 12.4% | 8.3% | 6.4% | 54.5 nV/rtHz | -98.6 dBc/Hz |

At ss_cold (`--corner ss_cold --out build/sim_model_l_ss_cold`) the worst is
19.2 ps at N = 24 (54.4 ps with the first design):

| N | Band | vctrl | Kvco | Crossover | Margin | Jitter | V-to-I | Ring | Filter | Pump | V-to-I white | Ring at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 24 | 2 | 0.367 V | 625 MHz/V | 0.95 MHz | 52.0 deg | 19.2 ps | 83.1% | 7.1% | 5.4% | 4.3% | 52.5 nV/rtHz | -102.1 dBc/Hz |
| 32 | 3 | 0.416 V | 732 MHz/V | 0.85 MHz | 53.6 deg | 17.0 ps | 79.3% | 9.7% | 5.9% | 5.1% | 48.9 nV/rtHz | -99.9 dBc/Hz |
| 36 | 3 | 0.554 V | 653 MHz/V | 0.69 MHz | 55.5 deg | 15.9 ps | 77.9% | 11.8% | 5.1% | 5.2% | 51.4 nV/rtHz | -99.7 dBc/Hz |

The model bench was not rerun at ff_cold with this VCO.

The switches narrowed band 1 at tt to 515 to 830 MHz (587 to 979 MHz before),
so 800 MHz now takes band 2 at 0.342 V, near the bottom of the control range.
The loop bench has not been rerun with this VCO, so the locked vctrl, the lock
time and the spur rows are not known for it.

## Where the jitter stands

The loop itself sets a floor above the 7 ps target. With the V-to-I made
silent, the first design's tt record gives 7.74 ps at N = 32 (`python3
tools/loop_candidates.py build/sim_model_ring_tt/spec/model/tt/model.json
--vtoi-scale 0`, model), from the filter's resistors, the pump and the ring.
The same tool's larger-current candidate (C 200 pF, R 4 kohm, Icp 60 uA,
Cn 1.5 pF) gives 6.09 ps there. No V-to-I alone meets the row with the present
filter and pump.

The V-to-I still gives about 80% of the present figure. Attempt 1's V-to-I
(23 nV/rtHz, corner 0.27 MHz) in the present tt record would give 11.7 ps
(through `krespur.loopmodel.design_results`, model), so the remaining room
lies in the fixed share. Taking more of it from rppd lowers the noise, but the
reach at ss_cold then needs a fixed share that holds its current at 1.08 V with
the wcs resistors. The next terms are
xmn0 and xmnc (their 1/f noise at L 1.5 um) and xmpd's thermal noise, which
falls only with more current in the V-to-I.

The model takes the V-to-I's noise at pb only. xmpm and xmnd set nb, which
starves the NMOS half of the ring, and their noise reaches the ring the same
way, but the bench does not count it yet. xmpm now has xmpd's size, and xmnd
is nearly twice its former width for twice the current.
