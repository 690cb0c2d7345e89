# gerstrip preamplifier layout

import sys

import gdstk

from devices import (Mim, Mos, Resistors, isolated_follower, join_segments, label, rect,
                     supply_stubs, tap, tie_dummy, turn, via, wire, write)

CELL = "gerstrip_preamp"

# devices: kind, finger width, length, fingers
INPUT = ("nfet_01v8_lvt", 5, 0.15, 32)
INJECTOR = ("pfet_01v8_lvt", 5, 1, 10)
CASCODE = ("nfet_01v8_lvt", 5, 0.15, 4)
LOAD = ("pfet_01v8", 5, 1, 15)  # each of two rows
FOLLOWER = ("nfet_01v8_lvt", 5, 0.15, 24)
SINK = ("nfet_01v8", 5, 1, 13)
FILTER_P = ("pfet_01v8", 20, 20, 1)
FILTER_I = ("pfet_01v8", 15, 20, 1)  # each of three
FILTER_C = ("nfet_01v8", 10, 10, 1)
FILTER_N = ("nfet_01v8", 10, 10, 1)

# MIM sides
FEEDBACK_CAP = 11.1
NODE_CAP = 7.0
INPUT_CAP = 22.0

# res_high_po lengths as series segments
FEEDBACK_RES = [19.6] * 2
FILTER_RES_I = [23.0] * 13
FILTER_RES_P = [23.0] * 13
FILTER_RES_C = [24.65] * 2
FILTER_RES_N = [24.65] * 2

ROW_N = 4.0
ROW_P1 = 12.4
ROW_P2 = 19.8
RAIL_Y = 1.77

# block edges before the turn: bond end (left), output end (right), bias side (top), rail side
# The block is drawn with the bond end on the left and turned a quarter turn at the end, so that in
# lands on the bottom edge, out and fb on the top edge and the bias inputs on the left edge. The
# bond end keeps 0.5 um clear of the input capacitor's plate, so that only pins and rails reach an
# edge.
BOND_X = -8.2
OUTPUT_X = 93.1
BIAS_Y = 67.3
RAIL_EDGE_Y = 1.2


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # place the feedback network beside the input device
    # RF's two matched segments sit between two grounded dummies of their own length.
    cf = Mim(cell, 2.5, 3.0, FEEDBACK_CAP, FEEDBACK_CAP)
    rf = Resistors(cell, 16.0, 4.8, [FEEDBACK_RES[0]] + FEEDBACK_RES + [FEEDBACK_RES[0]])

    # place the amplifier, lower row
    xm1 = Mos(cell, 20.0, ROW_N, *INPUT)
    xmc = Mos(cell, xm1.x1 + 1.2, ROW_N, *CASCODE)
    xms = Mos(cell, xmc.x1 + 1.4, ROW_N, *SINK)
    cc_x = xms.x1 + 2.42
    xcc = Mim(cell, cc_x, 3.0, NODE_CAP, NODE_CAP)

    # place the amplifier, upper rows in the n-well
    xmi = Mos(cell, 20.0, ROW_P1, *INJECTOR)
    xml_low = Mos(cell, xmi.x1 + 1.4, ROW_P1, *LOAD)
    xml_high = Mos(cell, xml_low.x0, ROW_P2, *LOAD)
    well_right = xml_low.x1 + 0.36
    rect(cell, "nwell", xmi.x0 - 0.5, 10.6, well_right, 25.2)

    # isolate the follower in a p-well over deep n-well
    xmf, dnw_x0, ring_x0 = isolated_follower(cell, well_right + 0.4, FOLLOWER)

    # place the bias filter resistors
    # Every filter segment is one width at one pitch, with a grounded dummy at each end of the row.
    bank = Resistors(cell, 20.0, 29.8, [FILTER_RES_C[0]] + FILTER_RES_I + FILTER_RES_P
                     + FILTER_RES_C + FILTER_RES_N + [FILTER_RES_C[0]])
    vpif_head, vpi_head = join_segments(cell, bank, 1, len(FILTER_RES_I))
    vbpf_head, vbp_head = join_segments(cell, bank, 1 + len(FILTER_RES_I), len(FILTER_RES_P))
    first = 1 + len(FILTER_RES_I) + len(FILTER_RES_P)
    vcasf_head, vcas_head = join_segments(cell, bank, first, len(FILTER_RES_C))
    vbnf_head, vbn_head = join_segments(cell, bank, first + len(FILTER_RES_C), len(FILTER_RES_N))

    # place the bias filter capacitors
    xcfc = Mos(cell, 2.0, 28.8, *FILTER_C, buses=False)
    xcfn = Mos(cell, 2.0, 41.8, *FILTER_N, buses=False)
    xcfp = Mos(cell, 48.5, 28.4, *FILTER_P, buses=False)
    xcfi = [Mos(cell, 70.5, 28.4, *FILTER_I, buses=False),
            Mos(cell, 48.5, 50.4, *FILTER_I, buses=False),
            Mos(cell, 70.5, 50.4, *FILTER_I, buses=False)]
    rect(cell, "nwell", 47.2, 28.0, 92.4, 66.6)

    # add substrate and well taps
    tap(cell, "ptap", 0.25, RAIL_Y - 0.17, xcc.x1 + 0.3, RAIL_Y + 0.17)
    tap(cell, "ntap", xmi.x0, 10.9, xml_low.x1 - 0.05, 11.24)
    tap(cell, "ntap", xmi.x0, 18.4, well_right + 1.1, 18.74)
    tap(cell, "ptap", 1.6, 39.3, xcfc.x1, 39.64)
    tap(cell, "ptap", 1.6, 52.3, xcfn.x1, 52.64)
    tap(cell, "ntap", 47.7, 48.8, 91.84, 49.14)
    tap(cell, "ntap", 47.7, 65.8, 91.84, 66.14)
    for x in (47.7, 69.62, 91.5):
        tap(cell, "ntap", x, 28.4, x + 0.34, 48.8)
        tap(cell, "ntap", x, 49.14, x + 0.34, 65.8)
        rect(cell, "li", x + 0.085, 28.44, x + 0.255, 66.1)
        rect(cell, "m1", x + 0.025, 28.41, x + 0.315, 66.13)

    # tie the capacitor plates to their taps
    for mos, tap_y in ((xcfc, 39.47), (xcfn, 52.47), (xcfp, 48.97), (xcfi[0], 48.97),
                       (xcfi[1], 65.97), (xcfi[2], 65.97)):
        for column in mos.columns:
            rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, tap_y)

    # route in: Cf bottom plate, RF and the input gates
    in_y = xm1.gate[2]
    in_x = rf.x[2]
    wire(cell, "m2", [(cf.bottom_x, in_y), (xm1.gate[0] + 0.3, in_y)])
    via(cell, cf.bottom_x, in_y, "m2", "m3")
    via(cell, in_x, in_y, "m1", "m2")
    via(cell, xm1.gate[0] + 0.3, in_y, "m1", "m2")

    # extend in to the bond end on Cf's bottom plate metal
    wire(cell, "m3", [(cf.x0 + 0.3, 3.5), (BOND_X + 0.2, 3.5)])
    label(cell, "m3", BOND_X + 0.25, 3.5, "in")

    # place the input capacitor over the filter capacitors, top plate down to Cf
    # The bottom plate reaches ground through the feedback dummy strap that its extension overlaps.
    cin = Mim(cell, cf.x1 - 0.76 - INPUT_CAP, cf.y1 + 1.6, INPUT_CAP, INPUT_CAP)
    cin_x = cf.x1 - 0.96
    via(cell, cin_x, cf.y1 - 0.7, "m3", "m4")
    wire(cell, "m4", [(cin_x, cf.y1 - 0.7), (cin_x, cin.y0 + 0.9)])

    # route fb: RF and the Cf top plate
    fb_x, fb_y = rf.x[1], 3.0
    via(cell, fb_x, fb_y, "m1", "m4")
    wire(cell, "m4", [(fb_x, fb_y), (cf.x1 - 1.16, fb_y), (cf.x1 - 1.16, fb_y + 1.5),
                      (cf.x1 - 2.26, fb_y + 1.5)])
    rect(cell, "m1", rf.x[1] - 0.125, rf.top[1][1] - 0.15, rf.x[2] + 0.125, rf.top[1][1] + 0.15)

    # bring fb to the output end on metal 4, under the node capacitor's plate by 0.6 um
    wire(cell, "m4", [(fb_x, fb_y), (19.0, fb_y), (19.0, 2.4), (85.0, 2.4), (85.0, 22.5),
                      (92.6, 22.5)])
    via(cell, 92.6, 22.5, "m3", "m4")
    wire(cell, "m3", [(92.6, 22.5), (OUTPUT_X - 0.2, 22.5)])
    label(cell, "m3", OUTPUT_X - 0.25, 22.5, "fb")

    # ground the feedback dummies
    for index in (0, 3):
        tie_dummy(cell, rf, index)
        rect(cell, "m1", rf.x[index] - 0.125, RAIL_Y, rf.x[index] + 0.125, rf.bottom[index][1])

    # route vss: sources, node capacitor, rail up the left edge
    supply_stubs(cell, xm1, xm1.source_columns[4::4], RAIL_Y)
    supply_stubs(cell, xms, [xms.source_columns[0], xms.source_columns[-1]], RAIL_Y)
    via(cell, xcc.x1 - 0.46, 3.3, "m2", "m3")
    wire(cell, "m2", [(xcc.x1 - 0.46, 3.3), (xcc.x1 - 0.46, RAIL_Y)])
    via(cell, xcc.x1 - 0.46, RAIL_Y, "m1", "m2")
    wire(cell, "m2", [(0.4, RAIL_Y), (0.4, 55.5)])
    via(cell, 0.4, RAIL_Y, "m1", "m2")
    for tap_y in (39.47, 52.47):
        rect(cell, "m1", 0.25, tap_y - 0.145, 1.8, tap_y + 0.145)
        via(cell, 0.4, tap_y, "m1", "m2")
    rect(cell, "m1", 0.25, RAIL_EDGE_Y, 6.0, RAIL_Y)

    # ground the bias filter dummies
    for index in (0, len(bank.x) - 1):
        tie_dummy(cell, bank, index)
    top_y = bank.top[0][1]
    wire(cell, "m2", [(0.4, 55.5), (0.4, top_y), (bank.x[-1], top_y)])

    # route d1: input drain, cascode source, injector drain
    d1_x = xm1.x1 + 0.6
    wire(cell, "m2", [(xm1.drain[1], xm1.drain_y), (d1_x, xm1.drain_y), (d1_x, xmc.source_y),
                      (xmc.source[0], xmc.source_y)])
    riser_d1 = 24.0
    via(cell, riser_d1, xm1.drain_y, "m2", "m3")
    via(cell, riser_d1, xmi.drain_y, "m2", "m3")
    wire(cell, "m3", [(riser_d1, xm1.drain_y), (riser_d1, xmi.drain_y)])

    # route hz: cascode drain, load drains, follower gate, node capacitor
    riser_hz = xmc.drain[0] + 0.65
    for y in (xmc.drain_y, xml_low.drain_y, xml_high.drain_y):
        via(cell, riser_hz, y, "m2", "m3")
    wire(cell, "m3", [(riser_hz, xmc.drain_y), (riser_hz, xml_high.drain_y)])
    hz_x = dnw_x0 + 0.5
    wire(cell, "m2", [(xml_low.drain[1], xml_low.drain_y), (hz_x, xml_low.drain_y),
                      (hz_x, xmf.gate[2]), (xmf.gate[0] + 0.25, xmf.gate[2])])
    via(cell, xmf.gate[0] + 0.25, xmf.gate[2], "m1", "m2")
    hz_cap_x = cc_x + NODE_CAP / 2
    via(cell, hz_cap_x, xmf.gate[2], "m1", "m4")
    wire(cell, "m4", [(hz_cap_x, xmf.gate[2]), (hz_cap_x, xcc.y1 - 1.0)])

    # route out: follower source and body, sink drain
    # Keep the riser 1.2 um clear of the node capacitor's bottom plate (capm.2b).
    riser_out = xcc.x0 - 1.45
    wire(cell, "m2", [(xms.drain[1], xms.drain_y), (riser_out, xms.drain_y)])
    via(cell, riser_out, xms.drain_y, "m2", "m3")
    via(cell, riser_out, xmf.source_y, "m2", "m3")
    wire(cell, "m3", [(riser_out, xms.drain_y), (riser_out, xmf.source_y)])
    wire(cell, "m2", [(ring_x0 + 0.17, xmf.source_y), (xmf.source[0], xmf.source_y)])
    via(cell, ring_x0 + 0.17, xmf.source_y, "m1", "m2")

    # bring out to the output end over the follower
    wire(cell, "m3", [(riser_out, xmf.source_y), (riser_out, 23.5), (OUTPUT_X - 0.2, 23.5)])
    label(cell, "m3", OUTPUT_X - 0.25, 23.5, "out")

    # route vdd: load and injector sources, follower drain, well taps
    supply_stubs(cell, xmi, xmi.source_columns[0::2], 11.07)
    supply_stubs(cell, xml_low, xml_low.source_columns[0::3], 11.07)
    supply_stubs(cell, xml_high, xml_high.source_columns[0::3], 18.57)
    for column in (xmf.drain_columns[0], xmf.drain_columns[-1]):
        wire(cell, "m2", [(column, xmf.drain_y), (column, 20.17)])
        via(cell, column, 20.17, "m1", "m2")
    rect(cell, "m1", dnw_x0 + 0.355, 18.57, dnw_x0 + 0.645, 20.17)
    vdd_x = 48.8
    for y in (11.07, 18.57, 48.97):
        via(cell, vdd_x, y, "m1", "m3")
    wire(cell, "m3", [(vdd_x, 11.07), (vdd_x, 48.97)])

    # reach the rail side with vdd beside the follower
    via(cell, 70.0, 20.17, "m1", "m2")
    wire(cell, "m2", [(70.0, 20.17), (80.0, 20.17), (80.0, RAIL_EDGE_Y + 0.15)])

    # drop the filter outputs to the gates
    x, y = vpif_head
    via(cell, x, y, "m1", "m3")
    via(cell, x, xmi.gate[2], "m1", "m3")
    wire(cell, "m3", [(x, y), (x, xmi.gate[2])])
    x, y = vbnf_head
    via(cell, x, y, "m1", "m3")
    via(cell, x, xms.gate[2], "m1", "m3")
    wire(cell, "m3", [(x, y), (x, xms.gate[2])])
    x, y = vcasf_head
    jog_y, cascode_x = 9.9, xmc.gate[0] + 0.15
    via(cell, x, y, "m1", "m3")
    via(cell, x, jog_y, "m2", "m3")
    wire(cell, "m3", [(x, y), (x, jog_y)])
    wire(cell, "m2", [(x, jog_y), (cascode_x, jog_y)])
    via(cell, cascode_x, jog_y, "m2", "m3")
    wire(cell, "m3", [(cascode_x, jog_y), (cascode_x, xmc.gate[2])])
    via(cell, cascode_x, xmc.gate[2], "m1", "m3")

    # drop vbpf onto the load gates
    # The injector lies under the vbpf head, so vbpf comes down over the load from its
    # capacitor feed at y 26.4.
    via(cell, vbpf_head[0], vbpf_head[1], "m1", "m3")
    wire(cell, "m3", [vbpf_head, (vbpf_head[0], 26.4)])
    load_x = xml_low.x0 + 5.0
    via(cell, load_x, 26.4, "m2", "m3")
    for mos in (xml_low, xml_high):
        via(cell, load_x, mos.gate[2], "m1", "m3")
    wire(cell, "m3", [(load_x, 26.4), (load_x, xml_low.gate[2])])

    # run the filter outputs to their capacitors
    via(cell, vpif_head[0], 25.8, "m2", "m3")
    wire(cell, "m2", [(vpif_head[0], 25.8), (90.5, 25.8), (90.5, xcfi[2].gate[2])])
    for mos in (xcfi[0], xcfi[2]):
        via(cell, 90.5, mos.gate[2], "m1", "m2")
    bridge_y = xcfi[1].gate[2]
    wire(cell, "m2", [(xcfi[1].gate[1] - 0.3, bridge_y), (xcfi[2].gate[0] + 0.3, bridge_y)])
    via(cell, xcfi[1].gate[1] - 0.3, bridge_y, "m1", "m2")
    via(cell, xcfi[2].gate[0] + 0.3, bridge_y, "m1", "m2")
    via(cell, vbpf_head[0], 26.4, "m2", "m3")
    wire(cell, "m2", [(vbpf_head[0], 26.4), (49.0, 26.4), (49.0, xcfp.gate[2])])
    via(cell, 49.0, xcfp.gate[2], "m1", "m2")
    via(cell, vcasf_head[0], 27.6, "m2", "m3")
    wire(cell, "m2", [(vcasf_head[0], 27.6), (12.0, 27.6), (12.0, xcfc.gate[2])])
    via(cell, 12.0, xcfc.gate[2], "m1", "m2")
    via(cell, vbnf_head[0], 27.0, "m2", "m3")
    wire(cell, "m2", [(vbnf_head[0], 27.0), (1.2, 27.0), (1.2, xcfn.gate[2]),
                      (2.6, xcfn.gate[2])])
    via(cell, 2.6, xcfn.gate[2], "m1", "m2")

    # bring the bias inputs and both supplies to the bias side
    for (x, y), name in ((vpi_head, "vpi"), (vbp_head, "vbp"), (vcas_head, "vcas"),
                         (vbn_head, "vbn")):
        via(cell, x, y, "m1", "m3")
        wire(cell, "m3", [(x, y), (x, BIAS_Y - 0.2)])
        label(cell, "m3", x, BIAS_Y - 0.25, name)
    wire(cell, "m2", [(0.4, top_y), (0.4, BIAS_Y - 0.15)])
    label(cell, "m2", 0.4, BIAS_Y - 0.25, "vss")
    rect(cell, "m1", 47.8, 65.97, 48.3, BIAS_Y)
    via(cell, 48.05, BIAS_Y - 0.3, "m1", "m2")
    label(cell, "m2", 48.05, BIAS_Y - 0.25, "vdd")

    # turn the drawing so that the bond end is at the bottom and the bias side on the left
    turn(cell)
    return library


if __name__ == "__main__":
    sys.exit(write(build, CELL))
