# gerstrip second integrator layout

import sys

import gdstk

from devices import Mos, Resistors, rect, tap, tie_dummy, via, wire, write
from integrator import OUT_Y, RAIL_Y, RIGHT, TOP, Amplifier, edge_pin

CELL = "gerstrip_integrator2"

# devices: kind, finger width, length, fingers
SINK = ("nfet_01v8", 5, 1, 3)
NETWORK_CAP = ("pfet_01v8", 9.85, 5, 2)  # each of two rows of XCA

# res_high_po lengths: Ri as series segments
NETWORK_RES_A = 4.06
NETWORK_RES_B = 4.06
FEEDBACK_RES = [27.9] * 4

LEFT = -13.54
IN_Y = 9.8
FB_Y = 10.5
OUT_X = 41.5
FB_X = 42.2


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # place the T-network and Ri in one bank: dummy, Ri x4, RB, RA, dummy
    # Every segment is 0.35 wide at one pitch and orientation, so the gain Ri / (RA + RB)
    # tracks, and the dummies give both end segments the same neighbours as the inner ones.
    lengths = ([FEEDBACK_RES[0]] + FEEDBACK_RES + [NETWORK_RES_B, NETWORK_RES_A]
               + [FEEDBACK_RES[0]])
    bank = Resistors(cell, 0.5, 4.8, lengths)

    def bridge(heads, first, last):
        (xa, y), (xb, _) = heads[first], heads[last]
        rect(cell, "m1", xa - 0.125, y - 0.17, xb + 0.125, y + 0.17)

    bridge(bank.top, 1, 2)
    bridge(bank.bottom, 2, 3)
    bridge(bank.top, 3, 4)
    bridge(bank.bottom, 4, 5)
    bridge(bank.top, 5, 6)

    amplifier = Amplifier(cell, SINK)

    # place the T-network capacitor, pfet gates over an n-well tied to ground
    pitch = NETWORK_CAP[1] + 1.85
    xca = [Mos(cell, -12.34, 2.5 + row * pitch, *NETWORK_CAP, buses=False) for row in range(2)]
    rect(cell, "nwell", xca[0].x0 - 0.5, 2.0, xca[0].x1 + 0.5, xca[1].y1 + 1.25)
    for mos in xca:
        tap_y = mos.y1 + 0.62
        tap(cell, "ntap", mos.x0, tap_y - 0.17, mos.x1, tap_y + 0.17)
        rect(cell, "m1", mos.x1 - 0.1, tap_y - 0.145, 0.16, tap_y + 0.145)
        via(cell, 0.0, tap_y, "m1", "m2")
        for column in mos.columns:
            rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, tap_y)

    # route sum: RB, Ri and the input gates
    amplifier.input_gate(bank.x[5])

    # route n1 to XCA
    n1_x, n1_y = bank.x[5], bank.top[5][1]
    via(cell, n1_x, n1_y, "m1", "m3")
    wire(cell, "m3", [(n1_x, n1_y), (-2.0, n1_y), (-2.0, xca[0].gate[2])])
    wire(cell, "m3", [(-2.0, n1_y), (-2.0, xca[1].gate[2])])
    for mos in xca:
        via(cell, -2.0, mos.gate[2], "m1", "m3")

    # ground the resistor dummies and the capacitor well
    tie_dummy(cell, bank, 0, layer="m2")
    tie_dummy(cell, bank, len(bank.x) - 1)
    for index in (0, len(bank.x) - 1):
        rect(cell, "m1", bank.x[index] - 0.125, RAIL_Y, bank.x[index] + 0.125,
             bank.bottom[index][1])
    wire(cell, "m2", [(0.0, RAIL_Y), (0.0, xca[-1].y1 + 0.62)])
    via(cell, 0.0, RAIL_Y, "m1", "m2")

    # route in from the right edge to RA
    in_x, in_y = bank.x[6], bank.bottom[6][1] + 0.54
    via(cell, in_x, in_y, "m1", "m2")
    wire(cell, "m2", [(in_x, in_y), (in_x, IN_Y), (RIGHT - 0.15, IN_Y)])
    edge_pin(cell, "m2", "in", "right", RIGHT, IN_Y)

    # route fb and out to the top edge at its right corner
    fb_x, fb_y = bank.x[1], bank.bottom[1][1] + 0.54
    via(cell, fb_x, fb_y, "m1", "m2")
    wire(cell, "m2", [(fb_x, fb_y), (fb_x, FB_Y), (FB_X, FB_Y), (FB_X, TOP - 0.15)])
    edge_pin(cell, "m2", "fb", "top", TOP, FB_X)
    amplifier.out_track(OUT_X)
    wire(cell, "m3", [(OUT_X, OUT_Y), (OUT_X, TOP - 0.2)])
    edge_pin(cell, "m3", "out", "top", TOP, OUT_X)

    # run the supplies and bias inputs to the edges
    amplifier.edges(LEFT)

    return library


if __name__ == "__main__":
    sys.exit(write(build, CELL))
