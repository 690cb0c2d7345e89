# gerstrip first integrator layout

import sys

import gdstk

from devices import Mos, Resistors, rect, tap, tie_dummy, via, wire, write
from integrator import BOTTOM, OUT_Y, RAIL_Y, RIGHT, TOP, Amplifier, edge_pin

CELL = "gerstrip_integrator1"

# devices: kind, finger width, length, fingers
SINK = ("nfet_01v8", 5, 1, 2)
NETWORK_CAP = ("pfet_01v8", 9.85, 5, 6)  # each of three rows: two for XCA, one for XCB

# res_high_po lengths: T-network pairs in parallel, Ri as series segments
NETWORK_RES_A = 3.05
NETWORK_RES_B = 7.08
NETWORK_RES_C = 7.08
FEEDBACK_RES = [19.66] * 2

LEFT = -34.7
FB_Y = 9.8
HOLD_X = 9.0


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # place the T-network and Ri in one bank: dummy, RA x2, RB x2, RC x2, Ri x2, dummy
    # Every segment is 0.35 wide at one pitch and orientation, so the gain Ri / (RA + RB + RC)
    # tracks, and the dummies give both end segments the same neighbours as the inner ones.
    lengths = ([NETWORK_RES_B] + [NETWORK_RES_A] * 2 + [NETWORK_RES_B] * 2 + [NETWORK_RES_C] * 2
               + FEEDBACK_RES + [FEEDBACK_RES[0]])
    bank = Resistors(cell, 0.5, 4.8, lengths)

    def bridge(heads, first, last):
        (xa, y), (xb, _) = heads[first], heads[last]
        rect(cell, "m1", xa - 0.125, y - 0.17, xb + 0.125, y + 0.17)

    bridge(bank.top, 1, 2)
    bridge(bank.bottom, 1, 4)
    bridge(bank.top, 3, 6)
    bridge(bank.bottom, 5, 7)
    bridge(bank.top, 7, 8)

    amplifier = Amplifier(cell, SINK)

    # place the T-network capacitors, pfet gates over an n-well tied to ground
    pitch = NETWORK_CAP[1] + 1.85
    network_caps = [Mos(cell, -33.5, 2.5 + row * pitch, *NETWORK_CAP, buses=False)
                    for row in range(3)]
    xca, xcb = network_caps[:2], network_caps[2]
    rect(cell, "nwell", -34.0, 2.0, network_caps[0].x1 + 0.5, network_caps[2].y1 + 1.25)
    for mos in network_caps:
        tap_y = mos.y1 + 0.62
        tap(cell, "ntap", mos.x0, tap_y - 0.17, mos.x1, tap_y + 0.17)
        rect(cell, "m1", mos.x1 - 0.1, tap_y - 0.145, 0.16, tap_y + 0.145)
        via(cell, 0.0, tap_y, "m1", "m2")
        for column in mos.columns:
            rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, tap_y)

    # route hold: RC, Ri and the input gates, then up to the top edge for the holder
    hold_y = amplifier.input_gate(bank.x[7])
    via(cell, HOLD_X, hold_y, "m2", "m4")
    wire(cell, "m4", [(HOLD_X, hold_y), (HOLD_X, TOP - 0.25)])
    via(cell, HOLD_X, TOP - 0.25, "m3", "m4")
    edge_pin(cell, "m3", "hold", "top", TOP, HOLD_X)

    # route in from the bottom edge to RA
    in_x, in_y = bank.x[2] + 0.42, bank.top[1][1]
    rect(cell, "m1", bank.x[2], in_y - 0.17, in_x + 0.16, in_y + 0.17)
    via(cell, in_x, in_y, "m1", "m2")
    wire(cell, "m2", [(in_x, in_y), (in_x, BOTTOM + 0.15)])
    edge_pin(cell, "m2", "in", "bottom", BOTTOM, in_x)

    # route n1 to XCA and n2 to XCB
    n1_x, n1_y = (bank.x[1] + bank.x[2]) / 2, bank.bottom[1][1]
    via(cell, n1_x, n1_y, "m1", "m3")
    wire(cell, "m3", [(n1_x, n1_y), (-2.0, n1_y), (-2.0, xca[0].gate[2])])
    wire(cell, "m3", [(-2.0, n1_y), (-2.0, xca[1].gate[2])])
    for mos in xca:
        via(cell, -2.0, mos.gate[2], "m1", "m3")
    n2_x, n2_y = (bank.x[3] + bank.x[4]) / 2, bank.top[3][1]
    via(cell, n2_x, n2_y, "m1", "m3")
    wire(cell, "m3", [(n2_x, n2_y), (-0.5, n2_y)])
    via(cell, -0.5, n2_y, "m2", "m3")
    wire(cell, "m2", [(-0.5, n2_y), (-0.5, xcb.gate[2]), (-2.0, xcb.gate[2])])
    via(cell, -2.0, xcb.gate[2], "m1", "m2")

    # ground the resistor dummies and the capacitor well
    tie_dummy(cell, bank, 0, layer="m2")
    tie_dummy(cell, bank, len(bank.x) - 1)
    for index in (0, len(bank.x) - 1):
        rect(cell, "m1", bank.x[index] - 0.125, RAIL_Y, bank.x[index] + 0.125,
             bank.bottom[index][1])
    wire(cell, "m2", [(0.0, RAIL_Y), (0.0, xcb.y1 + 0.62)])
    via(cell, 0.0, RAIL_Y, "m1", "m2")

    # route fb and out to the right edge
    fb_x = bank.x[8]
    via(cell, fb_x, bank.bottom[8][1] + 0.54, "m1", "m2")
    wire(cell, "m2", [(fb_x, bank.bottom[8][1] + 0.54), (fb_x, FB_Y), (RIGHT - 0.15, FB_Y)])
    edge_pin(cell, "m2", "fb", "right", RIGHT, FB_Y)
    amplifier.out_track(RIGHT - 0.2)
    edge_pin(cell, "m3", "out", "right", RIGHT, OUT_Y)

    # run the supplies and bias inputs to the edges
    amplifier.edges(LEFT)

    return library


if __name__ == "__main__":
    sys.exit(write(build, CELL))
