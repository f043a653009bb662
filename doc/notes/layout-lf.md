# Loop filter layout

The loop filter `lf` is drawn in krespur/layout/lf.py on the kit's rppd and cmim PCells and is written to build/layout/lf.gds by `make layout`. The cell is 345.6 um by 262.3 um (90,644 um²). The main capacitor takes the left 255 um, and the series resistor, the twin-T resistors and the twin-T capacitors sit in a strip on the right.

## Ports

| Port | Layer | Place |
|---|---|---|
| in | Metal3 | vertical track beside the series resistor, x = 263 um |
| cap | TopMetal1 | strap from the main capacitor to the series resistor, y = 194 to 197.5 um |
| out | Metal2 | vertical track at x = 298 um |
| vss | Metal1 | rail under the twin-T resistors, y = -3 to -1.2 um |

## Floorplan

The 90 pF capacitor xc is drawn as 16 separate 61.17 um cap_cmim units in a 4 by 4 array at a 64.17 um pitch. The bottom plates are one Metal5 sheet on vss, and the top plates are joined by TopMetal1 straps along every row and column. LVS merges the 16 units into the schematic's m=16 device.

The series resistor xr stands to the right of the array. Its cap end is stacked up to the TopMetal1 strap, and its in end goes down on Metal3.

The twin-T resistors form one row of rppd segments at a 4 um pitch, in the order dummy, xrn1, xrh1, xrh2, xrn2, dummy. The Rn arm (xrn1, xrn2) and the Rn/2 pair (xrh1, xrh2) share one centroid, so a linear gradient along the row moves both arms alike. Both dummies are tied to vss at both ends and are dropped by LVS. The mr and mc joints are at the top of the row, and in, vss and out are at the bottom, with the two vss ends between in and out.

The twin-T capacitors are a column of four 22.31 um units to the right of the resistors, in the order xcn2a, xcn1, xcn2, xcn2b from the bottom. The 2Cn pair (mr to vss) is at the ends and the two Cn units are in the middle, which again gives one centroid. The cap_cmim terminals follow the schematic, so the bottom plates of xcn1 and xcn2 carry mc and out. The top plates of xcn2a and xcn2b are joined by a TopMetal1 track on the right of the column. The vss Metal5 that ties their bottom plates is placed 2 um beside that track rather than under it, because under it the track picked up about 10 fF more on mr.

## Shielding

The out track on Metal2 runs over a vss Metal1 strip along its whole length, and the vss ends of the Rn/2 pair separate in from out at the bottom of the resistor row. A Metal5 vss strip under the resistor row joins the main capacitor's bottom plate, the twin-T bottom plates and the Metal1 rail, which carries six ptap1 substrate taps.

## Schematic change

The estimated wire loads (cw_in, cw_cap, cw_mr, cw_mc, cw_out) were removed from cells/lf.spice, because LVS refuses ideal elements and the extraction now gives the wiring. Every device keeps its size.

## Results

`signoff run signoff/lf.toml` passes DRC, LVS, pex and the spec row. The extraction (`signoff extract signoff/lf.toml lf`) holds 27 devices (16 main capacitor units, four notch capacitor units, five rppd and the two dummy rppd), 41 wiring capacitors and seven ties for the resistor bodies. The largest wiring loads to vss are 22.9 fF on mr, 19.6 fF on out, 15.4 fF on in and 14.7 fF on mc.

| Row | Limit | Value | Run |
|---|---|---|---|
| notch_null (notch.notch_mhz) | 24 to 26 MHz at tt | 24.857 MHz | `signoff run signoff/lf.toml`, extracted layout |

The same bench gives fref_db = -51.9 dB on the extracted layout and -77.5 dB with 24.99 MHz on the schematic without wire loads (`signoff sim signoff/lf.toml notch --corner tt`, with and without `--schematic`, typical and without mismatch). The null sits 0.5% low on the layout, mainly from the wiring on mr and mc.

## Not run

The notch_attenuation row with mismatch at the four corners and the loop bench were not run on this layout. They belong to signoff/krespur.toml. Antenna and density rules are not run for this cell.
