import gdstk

from krespur.layout import METAL, pin, place, rect

UNIT = 61.17
UNIT_PITCH = UNIT + 3.0
NOTCH_C = 22.31
NOTCH_C_PITCH = NOTCH_C + 4.0
R_PITCH = 4.0
R_Y = 5.0
RN_L = 65.42
C_X = 310.0
TRACK_X = 305.0
SERIES_X, SERIES_Y = 262.0, 140.0
IN_END = 137.0        # in's Metal3 track ends under the series resistor
STRAP = (20.0, 41.0)  # TopMetal1 straps over each row and column of the main capacitor


def bar(cell, level, x, y0, y1, width=0.8):
    rect(cell, METAL[level], x - width / 2, y0, x + width / 2, y1)


def run(cell, level, y, x0, x1, width=0.8):
    rect(cell, METAL[level], x0, y - width / 2, x1, y + width / 2)


def stack(cell, devices, x, y, bottom, top, columns=1, rows=1):
    devices.via(cell, x, y, bottom, top, columns, rows)
    # the stack's inner pads alone are under the metal minimum area
    for level in range(bottom + 1, min(top, 5)):
        rect(cell, METAL[level], x - 0.6, y - 0.6, x + 0.6, y + 0.6)


def draw(devices):
    cell = gdstk.Cell("lf")
    rppd = devices("rppd", w="2u", l=f"{RN_L}u", b=0)
    rseries = devices("rppd", w="2u", l="52.34u", b=0)
    cmain = devices("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    cnotch = devices("cmim", w=f"{NOTCH_C}u", l=f"{NOTCH_C}u")
    tap = devices("ptap1", w="1u", l="1u")

    # main capacitor, 4 x 4 units, bottom plate as one vss sheet
    span = 3 * UNIT_PITCH + UNIT
    for i in range(4):
        for j in range(4):
            place(cell, cmain, i * UNIT_PITCH, j * UNIT_PITCH)
    rect(cell, METAL[5], -0.6, -8.0, span + 0.6, span + 0.6)
    for k in range(4):
        offset = k * UNIT_PITCH
        rect(cell, METAL[6], 0.5, offset + STRAP[0], span - 0.5, offset + STRAP[1])
        rect(cell, METAL[6], offset + STRAP[0], 0.5, offset + STRAP[1], span - 0.5)

    # series resistor
    rx, ry = SERIES_X, SERIES_Y
    place(cell, rseries, rx, ry)
    bar(cell, 1, rx + 1, 192.47, 195.5)
    stack(cell, devices, rx + 1, 195.5, 1, 6, 2, 2)
    rect(cell, METAL[6], span - 1, 194.0, rx + 2.5, 197.5)
    pin(cell, "cap", 6, span - 1, 194.0, span + 4, 197.5)
    bar(cell, 1, rx + 1, IN_END, ry - 0.13)
    stack(cell, devices, rx + 1, IN_END, 1, 3)

    # notch resistors: dummy, rn1, rh1, rh2, rn2, dummy
    xs = [270.0 + R_PITCH * k for k in range(6)]
    for x in xs:
        place(cell, rppd, x, R_Y)
    bottom = R_Y - 0.43
    head_top = R_Y + RN_L + 0.13
    head_high = R_Y + RN_L + 0.43

    # vss rail with substrate taps
    rect(cell, METAL[1], rx, -3.0, 299.5, -1.2)
    pin(cell, "vss", 1, rx, -3.0, rx + 4, -1.2)
    for x in (266.0, 272.0, 278.0, 284.0, 290.0, 296.0):
        place(cell, tap, x, -2.6)
    stack(cell, devices, rx + 2, -2.1, 1, 5, 2, 1)
    rect(cell, METAL[5], -0.6, -8.0, 345.0, -1.2)
    for x in (xs[0], xs[2], xs[3], xs[5]):
        bar(cell, 1, x + 1, -1.2, bottom + 0.3)
    rect(cell, METAL[1], xs[0] - 1.5, -1.2, xs[0] - 0.7, head_high)
    rect(cell, METAL[1], xs[0] - 1.5, head_top, xs[0] + 1.98, head_high)
    rect(cell, METAL[1], xs[5] + 2.7, -1.2, xs[5] + 3.5, head_high)
    rect(cell, METAL[1], xs[5] + 0.02, head_top, xs[5] + 3.5, head_high)

    # in: rn1 bottom, series resistor, cn1 top plate
    bar(cell, 1, xs[1] + 1, 2.6, bottom + 0.3)
    stack(cell, devices, xs[1] + 1, 2.6, 1, 3)
    bar(cell, 3, xs[1] + 1, 2.6, 32.31, 1.0)
    bar(cell, 3, rx + 1, 31.31, IN_END, 1.0)
    run(cell, 3, 31.81, rx + 0.5, TRACK_X, 1.0)
    pin(cell, "in", 3, rx + 0.5, 100.0, rx + 1.5, 104.0)

    # out: rn2 bottom, cn2 bottom plate, shielded by vss metal1 below
    bar(cell, 1, xs[4] + 1, 2.6, bottom + 0.3)
    stack(cell, devices, xs[4] + 1, 2.6, 1, 2)
    run(cell, 2, 2.6, xs[4] + 1, 298.4)
    bar(cell, 2, 298.0, 2.2, 69.52)
    rect(cell, METAL[1], 296.9, -1.2, 299.1, 69.0)
    pin(cell, "out", 2, 297.6, 36.0, 298.4, 40.0)

    # mr: rn1 and rn2 tops
    mr_y = head_high + 3.0
    for x in (xs[1], xs[4]):
        bar(cell, 1, x + 1, head_top, mr_y)
        stack(cell, devices, x + 1, mr_y, 1, 2)
    run(cell, 2, mr_y, xs[1] + 1, xs[4] + 1)

    # mc: rh1 and rh2 tops
    mc_y = head_high + 6.0
    rect(cell, METAL[1], xs[2] + 0.02, head_top, xs[3] + 1.98, head_high)
    bar(cell, 1, xs[2] + 3, head_top, mc_y)
    stack(cell, devices, xs[2] + 3, mc_y, 1, 3)
    run(cell, 3, mc_y, xs[2] + 3, 300.4)

    # notch capacitors: cn2a, cn1, cn2, cn2b
    ys = [NOTCH_C_PITCH * k for k in range(4)]
    for y in ys:
        place(cell, cnotch, C_X, y)
    right = C_X + NOTCH_C

    # cn2a and cn2b: top plates on mr, bottom plates on vss
    # vss metal5 is kept out from under the mr track, which would load mr
    rect(cell, METAL[5], 341.0, -8.0, 345.0, ys[3] + 19)
    rect(cell, METAL[6], 335.0, ys[0] + 3, 339.0, ys[3] + 8)
    for y in (ys[0], ys[3]):
        rect(cell, METAL[5], right, y + 14, 345.0, y + 19)
        rect(cell, METAL[6], right - 1, y + 3, 339.0, y + 8)
    rect(cell, METAL[6], TRACK_X - 2, ys[3] + 3, C_X + 2, ys[3] + 8)
    stack(cell, devices, TRACK_X, ys[3] + 5.5, 2, 6, 2, 2)
    run(cell, 2, ys[3] + 5.5, xs[4] + 1, TRACK_X)
    bar(cell, 2, xs[4] + 1, mr_y, ys[3] + 5.5)

    # cn1: top plate on in, bottom plate on mc
    rect(cell, METAL[6], TRACK_X - 2, ys[1] + 3, C_X + 2, ys[1] + 8)
    stack(cell, devices, TRACK_X, ys[1] + 5.5, 3, 6, 2, 2)
    rect(cell, METAL[5], TRACK_X - 2, ys[1] + 14, C_X, ys[1] + 19)
    stack(cell, devices, TRACK_X, ys[1] + 16.5, 2, 5, 2, 2)

    # cn2: top plate on mc, bottom plate on out
    rect(cell, METAL[6], TRACK_X - 2, ys[2] + 3, C_X + 2, ys[2] + 8)
    stack(cell, devices, TRACK_X, ys[2] + 5.5, 2, 6, 2, 2)
    rect(cell, METAL[5], TRACK_X - 2, ys[2] + 14, C_X, ys[2] + 19)
    stack(cell, devices, TRACK_X, ys[2] + 16.5, 2, 5, 2, 2)
    bar(cell, 2, TRACK_X, ys[1] + 16.5, ys[2] + 5.5)
    bar(cell, 3, 300.0, ys[2] + 5.1, mc_y + 0.4)
    run(cell, 3, ys[2] + 5.5, 300.0, TRACK_X)
    run(cell, 2, ys[2] + 16.5, 297.6, TRACK_X)

    return cell
