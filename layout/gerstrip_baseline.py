# gerstrip baseline holder layout

import sys

import gdstk

from devices import (Mos, Resistors, join_segments, label, rect, stack, tap, tie_dummy, tie_row,
                     via, wire, write)

CELL = "gerstrip_baseline"

WIDTH = 77.0

# devices: kind, finger width, length, fingers
TAIL = ("nfet_01v8", 0.5, 18, 2)  # XMT1 and XMT2 in series
PAIR = ("nfet_01v8", 2.5, 8, 1)  # each of six rows
CASCODE = ("nfet_01v8_lvt", 5, 2, 2)
MIRROR = ("pfet_01v8", 1, 20, 1)  # each of four rows in two columns
SINK = ("nfet_01v8", 3, 2, 2)
SOURCE = ("pfet_01v8_lvt", 2, 2, 1)
REPLICA = ("pfet_01v8_lvt", 2, 2, 1)
REPLICA_SINK = ("nfet_01v8", 1.25, 1, 1)
BOOST_TAIL = ("nfet_01v8", 2, 2, 1)
BOOST_PAIR = ("nfet_01v8_lvt", 4, 2, 2)
BOOST_DIODE = ("pfet_01v8", 2, 2, 1)
BOOST_COPY = ("pfet_01v8", 2, 2, 1)
BOOST_SINK = ("nfet_01v8", 0.6, 2, 1)
BOOST_GATE = ("pfet_01v8", 1, 1, 1)
BOOST_OUT = ("pfet_01v8", 2.5, 1, 2)
BOOST_KILL = ("pfet_01v8", 1, 0.5, 1)
TIMER_SOURCE = ("pfet_01v8", 0.5, 20, 1)
TIMER_N = ("nfet_01v8", 0.42, 1, 1)
TIMER_P = ("pfet_01v8", 0.42, 1, 1)
INTEGRATING_CAP = ("nfet_01v8_lvt", 20, 20, 2)  # each of two rows
FILTER_CAP = ("pfet_01v8_lvt", 20, 10, 3)
TIMER_CAP = ("nfet_01v8", 20, 10, 1)  # each of two
SENSE_CAP = ("nfet_01v8_lvt", 10, 10, 1)

# res_high_po segments, left to right after a dummy: XRS, XRN, XRP, XRR, XRF
SENSE_RES = [24.85] * 4
SINK_RES = [19.85] * 4
SOURCE_RES = [24.925] * 8
REPLICA_RES = [24.925] * 8
FILTER_RES = [24.97] * 20

RAIL_Y = 0.57
ROW_Y = 2.0
BANK_Y = 8.0
PAIR_Y = 6.2
CASCODE_Y = 28.0
WELL_Y0, WELL_Y1 = 36.5, 47.0
MIRROR_Y = 38.6
CAP_Y = 48.8
CAP_Y2 = 70.7

# tap rows
PAIR_TAP_Y, SENSE_TAP_Y, CASCODE_TAP_Y, BOOST_TAP_Y = 4.77, 18.17, 26.77, 35.17
WELL_TAP_Y, ROW_TAP_Y, TIMER_TAP_Y = 37.17, 42.47, 45.47
CAP_TAP_Y = (47.67, 69.52, 91.47)

# metal 3 tracks from the lower half up to the n-well row, lowest for the rightmost riser
TRACK_PB, TRACK_TD, TRACK_TM, TRACK_BX = 34.8, 35.6, 36.4, 37.2

# vertical metal 2 lines over the pair (xb, sf gates, vbl gates) and the mirror (vc, da)
XB_X, SF_X, VBL_X = 9.445, 12.0, 14.0
VC_X, DA_X, DA_RIGHT_X = 1.995, 3.5, 24.0


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    def extend(mos, index, y):
        x = mos.columns[index]
        rect(cell, "m1", x - 0.13, mos.y1 - 0.1, x + 0.13, y)

    def on_column(mos, index, rise=0.25):
        via(cell, mos.columns[index], mos.y0 + rise, "m1", "m2")

    def on_bar(mos, x):
        via(cell, x, mos.gate[2], "m1", "m2")

    def diode(mos, index):
        x0, x1, bar_y = mos.gate
        x = mos.columns[index]
        rect(cell, "m1", x - 0.13, bar_y - 0.145, x + 0.13, mos.y0)
        rect(cell, "m1", min(x - 0.13, x1 - 0.3), bar_y - 0.145, max(x + 0.13, x0 + 0.3),
             bar_y + 0.145)

    def stub(mos, index, x):
        column = mos.columns[index]
        rect(cell, "m1", min(column, x) - 0.13, mos.y0, max(column, x) + 0.13, mos.y1)

    # place the bottom row: tail, sink, source and its replica
    # XMP and its replica XPR are matched: one size, side by side in one n-well, one orientation.
    xmt = Mos(cell, 1.0, ROW_Y, *TAIL, buses=False)
    xmn = Mos(cell, 43.3, ROW_Y, *SINK)
    xmp = Mos(cell, 49.52, ROW_Y, *SOURCE)
    xpr = Mos(cell, 56.99, ROW_Y, *REPLICA, buses=False)
    xnr = Mos(cell, 60.3, ROW_Y, *REPLICA_SINK, buses=False)
    rect(cell, "nwell", 48.6, 1.2, 59.8, 4.6)
    tap(cell, "ntap", 52.6, ROW_Y, 52.94, ROW_Y + 2.0)

    # place the resistor bank
    # Every segment is one width at one pitch, between two grounded dummies. XRP and XRR, which set
    # the fixed source against its replica, are adjacent runs of eight equal segments.
    lengths = ([SENSE_RES[0]] + SENSE_RES + SINK_RES + SOURCE_RES + REPLICA_RES + FILTER_RES
               + [FILTER_RES[0]])
    bank = Resistors(cell, 38.5, BANK_Y, lengths)
    sf_head, sense_head = join_segments(cell, bank, 1, 4)
    vss_head, sn_head = join_segments(cell, bank, 5, 4)
    vdd_head, sp_head = join_segments(cell, bank, 9, 8)
    vdd_head_r, sr_head = join_segments(cell, bank, 17, 8)
    vpr_head, vpf_head = join_segments(cell, bank, 25, 20)

    # place the pair rows: dummy, B, A, A, B, dummy
    # XMA (A) and XMB (B) are matched: each is two 2.5 um rows in common centroid, all rows in one
    # orientation, with a dummy row of the same size at each end.
    pair = stack(cell, 10.0, PAIR_Y, *PAIR, 6)

    # place the cascodes, XKB and XKA side by side in one orientation above their pair sides
    xkb = Mos(cell, 4.8, CASCODE_Y, *CASCODE)
    xka = Mos(cell, 10.0, CASCODE_Y, *CASCODE)
    rect(cell, "lvtn", xkb.x0 - 0.18, CASCODE_Y - 0.18, xka.x1 + 0.18, xka.y1 + 0.18)
    rect(cell, "nsdm", xkb.x1, CASCODE_Y - 0.125, xka.x0, xka.y1 + 0.125)
    xcs = Mos(cell, 21.0, 7.0, *SENSE_CAP, buses=False)

    # place the boost pair, its tail and the two small sinks
    # XBA and XBB are matched: one size, side by side in one orientation, sharing their source bus.
    xbt = Mos(cell, 21.0, 30.0, *BOOST_TAIL)
    xba = Mos(cell, 24.4, 30.0, *BOOST_PAIR)
    xbb = Mos(cell, 29.9, 30.0, *BOOST_PAIR)
    rect(cell, "lvtn", xba.x0 - 0.18, 29.82, xbb.x1 + 0.18, 34.18)
    rect(cell, "nsdm", xba.x1, 29.875, xbb.x0, 34.125)
    xbr = Mos(cell, 21.0, 25.5, *BOOST_SINK, buses=False)
    xtn = Mos(cell, 24.52, 25.5, *TIMER_N, buses=False)

    # place the n-well row: mirror, boost and timer pfets
    # The mirror is a cross-coupled quad. XPA1 and XPA2 (side A) are matched against XPB1 and
    # XPB2 (side B): XPA1 and XPB1 are stacked in the right column and XPB2 and XPA2 in the left,
    # so each side's two devices sit on a diagonal. Every row conducts right to left, and a dummy
    # row tied to vdd closes each column at both ends.
    rect(cell, "nwell", 0.7, WELL_Y0, WIDTH - 0.7, WELL_Y1)
    left = stack(cell, 1.15, MIRROR_Y, *MIRROR, 4)
    right = stack(cell, 22.53, MIRROR_Y, *MIRROR, 4)
    xpb2, xpa2, xpa1, xpb1 = left[1], left[2], right[1], right[2]
    xbp = Mos(cell, 44.5, MIRROR_Y, *BOOST_DIODE)
    xbc = Mos(cell, 47.6, MIRROR_Y, *BOOST_COPY)
    xbd = Mos(cell, 50.7, MIRROR_Y, *BOOST_GATE, buses=False)
    xbo = Mos(cell, 52.8, MIRROR_Y, *BOOST_OUT)
    xbk = Mos(cell, 56.2, MIRROR_Y, *BOOST_KILL, buses=False)
    xtp = Mos(cell, 57.8, MIRROR_Y, *TIMER_P, buses=False)
    xti = Mos(cell, 54.5, 44.0, *TIMER_SOURCE, buses=False)
    rect(cell, "psdm", xbp.x0 - 0.125, MIRROR_Y - 0.125, xtp.x1 + 0.125, xbo.y1 + 0.125)

    # place the capacitors
    xci = [Mos(cell, 1.5, CAP_Y, *INTEGRATING_CAP, buses=False),
           Mos(cell, 1.5, CAP_Y2, *INTEGRATING_CAP, buses=False)]
    xcf = Mos(cell, 44.0, CAP_Y, *FILTER_CAP, buses=False)
    xtc = [Mos(cell, 44.7, CAP_Y2, *TIMER_CAP, buses=False),
           Mos(cell, 56.3, CAP_Y2, *TIMER_CAP, buses=False)]
    rect(cell, "nwell", 43.2, WELL_Y1 - 1.0, 76.0, 70.0)

    # add substrate and well taps
    tap(cell, "ptap", 0.6, RAIL_Y - 0.17, WIDTH - 0.6, RAIL_Y + 0.17)
    rect(cell, "m1", 0.0, RAIL_Y - 0.145, WIDTH, RAIL_Y + 0.145)
    for y, x1 in ((PAIR_TAP_Y, 19.2), (CASCODE_TAP_Y, 19.2), (BOOST_TAP_Y, 37.4)):
        tap(cell, "ptap", 1.0, y - 0.17, x1, y + 0.17)
    tap(cell, "ptap", 20.6, SENSE_TAP_Y - 0.17, 37.4, SENSE_TAP_Y + 0.17)
    tap(cell, "ptap", 23.88, 24.8, 24.22, 26.8)
    tap(cell, "ntap", 1.0, WELL_TAP_Y - 0.17, WIDTH - 1.0, WELL_TAP_Y + 0.17)
    rect(cell, "m1", 0.0, WELL_TAP_Y - 0.145, WIDTH, WELL_TAP_Y + 0.145)
    tap(cell, "ntap", 43.4, 37.65, 43.74, 46.4)
    rect(cell, "m1", 43.425, 37.2, 43.715, 37.7)
    rect(cell, "nsdm", 43.275, 37.3, 43.865, 37.7)
    tap(cell, "ntap", 44.4, ROW_TAP_Y - 0.17, 62.0, ROW_TAP_Y + 0.17)
    tap(cell, "ntap", 54.4, TIMER_TAP_Y - 0.17, 75.6, TIMER_TAP_Y + 0.17)
    for y, x1 in zip(CAP_TAP_Y, (42.6, 42.6, 67.54)):
        tap(cell, "ptap", 1.0, y - 0.17, x1, y + 0.17)
    for y in CAP_TAP_Y[:2]:
        tap(cell, "ntap", 43.7, y - 0.17, 75.6, y + 0.17)

    # keep the timer capacitor within reach of a tap on both sides
    for x in (44.0, 55.6, 67.2):
        tap(cell, "ptap", x, CAP_Y2, x + 0.34, 90.9)
        rect(cell, "m1", x + 0.025, 90.8, x + 0.315, 91.4)
        rect(cell, "psdm", x - 0.125, 90.9, x + 0.465, 91.3)

    # tie the capacitor plates to their taps
    for mos, tap_y in ((xci[0], CAP_TAP_Y[1]), (xci[1], CAP_TAP_Y[2]), (xcf, CAP_TAP_Y[1]),
                       (xtc[0], CAP_TAP_Y[2]), (xtc[1], CAP_TAP_Y[2]), (xcs, SENSE_TAP_Y)):
        for index in range(len(mos.columns)):
            extend(mos, index, tap_y)

    # tie the dummy rows
    for row in (pair[0], pair[5], left[0], left[3], right[0], right[3]):
        tie_row(cell, row)
    for index in (0, 3):
        stub(left[index], 1, right[index].columns[0])
    extend(pair[5], 0, CASCODE_TAP_Y)
    rect(cell, "m1", pair[0].columns[0] - 0.13, PAIR_TAP_Y, pair[0].columns[0] + 0.13, pair[0].y0)

    # route vss: a metal 4 spine up the left edge joins every substrate tap row
    wire(cell, "m4", [(1.2, RAIL_Y), (1.2, CAP_TAP_Y[2])])
    for y in (RAIL_Y, PAIR_TAP_Y, CASCODE_TAP_Y, BOOST_TAP_Y) + CAP_TAP_Y:
        via(cell, 1.2, y, "m1", "m4")
    via(cell, 21.0, SENSE_TAP_Y, "m1", "m3")
    wire(cell, "m3", [(21.0, SENSE_TAP_Y), (1.2, SENSE_TAP_Y)])
    via(cell, 1.2, SENSE_TAP_Y, "m3", "m4")
    rect(cell, "m1", xmt.columns[2] - 0.13, ROW_Y, 38.3, ROW_Y + 0.3)
    rect(cell, "m1", 38.0, RAIL_Y, 38.3, ROW_Y + 0.3)
    rect(cell, "m1", xnr.columns[1] - 0.13, ROW_Y, 62.3, ROW_Y + 0.3)
    rect(cell, "m1", 62.0, RAIL_Y, 62.3, ROW_Y + 0.3)
    for x, y in (vss_head, bank.bottom[0], bank.bottom[-1]):
        rect(cell, "m1", x - 0.125, RAIL_Y, x + 0.125, y)
    for index in (0, len(bank.x) - 1):
        tie_dummy(cell, bank, index)
    extend(xbt, 0, BOOST_TAP_Y)
    stub(xbr, 1, 24.05)
    stub(xtn, 0, 24.05)
    rect(cell, "m1", 23.905, 26.7, 24.195, BOOST_TAP_Y)
    via(cell, 0.25, RAIL_Y, "m1", "m2")
    label(cell, "m2", 0.25, RAIL_Y, "vss")

    # route vdd: mirror and boost sources, the n-well taps and a metal 4 riser to the source
    # resistors
    for row in right:
        rect(cell, "m1", row.columns[-1], row.y0, 43.57, row.y1)
    rect(cell, "m1", 43.6, ROW_TAP_Y - 0.145, 44.5, ROW_TAP_Y + 0.145)
    for mos, index in ((xbp, 0), (xbc, 0), (xbd, 0), (xbo, 0), (xbo, 2), (xbk, 0), (xtp, 0)):
        extend(mos, index, ROW_TAP_Y)
    extend(xti, 1, TIMER_TAP_Y)
    rect(cell, "m1", 75.3, WELL_TAP_Y, 75.59, CAP_TAP_Y[1])
    for x in (vdd_head[0], vdd_head_r[0]):
        via(cell, x, 6.3, "m1", "m2")
    wire(cell, "m2", [(vdd_head[0], 6.3), (vdd_head_r[0], 6.3)])
    rect(cell, "m1", 52.645, 3.9, 52.925, 6.0)
    via(cell, 48.0, ROW_TAP_Y, "m1", "m4")
    via(cell, 48.0, 6.3, "m2", "m4")
    wire(cell, "m4", [(48.0, ROW_TAP_Y), (48.0, 6.3)])
    wire(cell, "m2", [(xba.drain[0], xba.drain_y), (xba.drain[0], WELL_TAP_Y)])
    via(cell, xba.drain[0], WELL_TAP_Y, "m1", "m2")
    via(cell, 0.25, WELL_TAP_Y, "m1", "m2")
    label(cell, "m2", 0.25, WELL_TAP_Y, "vdd")

    # route vbn: tail bar from the left edge, then the replica sink and the boost sinks
    wire(cell, "m2", [(0.15, xmt.gate[2]), (1.6, xmt.gate[2])])
    on_bar(xmt, 1.6)
    label(cell, "m2", 0.25, xmt.gate[2], "vbn")
    on_bar(xmt, 37.3)
    wire(cell, "m2", [(37.3, xmt.gate[2]), (37.3, 1.0), (61.0, 1.0), (61.0, xnr.gate[2])])
    on_bar(xnr, 61.0)
    on_bar(xmt, 22.3)
    wire(cell, "m2", [(22.3, xmt.gate[2]), (22.3, xbt.gate[2])])
    on_bar(xbr, 22.3)
    on_bar(xbt, 22.3)

    # route tail: tail drain to the pair's common column
    on_column(xmt, 0)
    wire(cell, "m2", [(xmt.columns[0], ROW_Y + 0.25), (xmt.columns[0], 3.3), (18.435, 3.3),
                      (18.435, pair[4].y0 + 1.25)])
    for row in pair[1:5]:
        on_column(row, 1, rise=1.25)

    # route xa and xb: pair columns to the cascode sources
    for row in pair[2:4]:
        on_column(row, 0, rise=1.25)
    wire(cell, "m2", [(pair[2].columns[0], pair[2].y0 + 1.25), (pair[2].columns[0], xka.source_y)])
    for row in (pair[1], pair[4]):
        stub(row, 0, XB_X)
        via(cell, XB_X, row.y0 + 1.25, "m1", "m2")
    wire(cell, "m2", [(XB_X, pair[1].y0 + 1.25), (XB_X, xkb.source_y)])

    # route sf: the sense filter to its capacitor and the A gates
    via(cell, sf_head[0], 6.535, "m1", "m3")
    wire(cell, "m3", [(sf_head[0], 6.535), (SF_X, 6.535)])
    via(cell, SF_X, 6.535, "m2", "m3")
    wire(cell, "m2", [(SF_X, 6.535), (SF_X, pair[3].gate[2])])
    for row in pair[2:4]:
        on_bar(row, SF_X)
    via(cell, 30.0, xcs.gate[2], "m1", "m3")

    # route vbl: B gates, cascode gates and the boost pair's reference side
    for row in (pair[1], pair[4]):
        on_bar(row, VBL_X)
    on_bar(xka, VBL_X)
    wire(cell, "m2", [(VBL_X, pair[1].gate[2]), (VBL_X, xka.gate[2])])
    rect(cell, "m1", xkb.gate[1], xkb.gate[2] - 0.145, xka.gate[0], xkb.gate[2] + 0.145)
    via(cell, VBL_X, 23.0, "m2", "m3")
    wire(cell, "m3", [(0.2, 23.0), (31.0, 23.0), (31.0, xbb.gate[2])])
    via(cell, 31.0, xbb.gate[2], "m1", "m3")
    label(cell, "m3", 0.25, 23.0, "vbl")

    # route sense: from the right edge to the filter and the boost pair
    via(cell, sense_head[0], 6.3, "m1", "m2")
    wire(cell, "m2", [(sense_head[0], 6.3), (sense_head[0], 20.0), (WIDTH - 0.15, 20.0)])
    wire(cell, "m2", [(sense_head[0], 20.0), (28.0, 20.0), (28.0, xba.gate[2])])
    on_bar(xba, 28.0)
    label(cell, "m2", WIDTH - 0.25, 20.0, "sense")

    # route btail: boost tail drain to both boost sources
    wire(cell, "m2", [(xbt.drain[0], xbt.drain_y), (xbt.drain[0], xba.source_y),
                      (xbb.source[1], xba.source_y)])

    # route da and vc: cascode drains up to the mirror
    wire(cell, "m2", [(xkb.drain[0], xkb.drain_y), (xkb.drain[0], 34.5), (VC_X, 34.5),
                      (VC_X, xci[1].gate[2])])
    wire(cell, "m2", [(xka.drain[0], xka.drain_y), (xka.drain[0], 35.5), (DA_X, 35.5),
                      (DA_X, xpa2.gate[2])])
    stub(xpb2, 0, VC_X)
    via(cell, VC_X, xpb2.y0 + 0.5, "m1", "m2")
    diode(xpa2, 0)

    # join the four mirror gates
    for column, x in ((left, DA_X), (right, DA_RIGHT_X)):
        for row in column[1:3]:
            on_bar(row, x)
        wire(cell, "m2", [(x, column[1].gate[2]), (x, column[2].gate[2])])
    rect(cell, "m1", xpb2.gate[1], xpb2.gate[2] - 0.145, xpa1.gate[0], xpb2.gate[2] + 0.145)

    # cross ma on metal 1 and mb on metal 2 between the mirror columns
    gap_x = (xpb2.x1 + xpa1.x0) / 2
    stub(xpa1, 0, gap_x)
    stub(xpa2, 1, gap_x)
    rect(cell, "m1", gap_x - 0.13, xpa1.y0, gap_x + 0.13, xpa2.y1)
    on_column(xpb2, 1, rise=0.5)
    on_column(xpb1, 0, rise=0.5)
    wire(cell, "m2", [(xpb2.columns[1], xpb2.y0 + 0.5), (xpb2.columns[1], xpb1.y0 + 0.5),
                      (xpb1.columns[0], xpb1.y0 + 0.5)])

    # route vc: integrating capacitor, correction sink and boost output, on metal 4
    for mos in xci:
        on_bar(mos, VC_X)
    via(cell, VC_X, 45.0, "m2", "m4")
    wire(cell, "m4", [(VC_X, 45.0), (xbo.drain[0], 45.0), (xbo.drain[0], xbo.drain_y)])
    via(cell, xbo.drain[0], xbo.drain_y, "m2", "m4")
    wire(cell, "m4", [(44.0, 45.0), (44.0, xmn.gate[2])])
    via(cell, 44.0, xmn.gate[2], "m1", "m4")

    # route sn, hold and sp: the correction sink and source
    via(cell, sn_head[0], 6.3, "m1", "m3")
    wire(cell, "m3", [(sn_head[0], 6.3), (sn_head[0], xmn.source_y)])
    via(cell, sn_head[0], xmn.source_y, "m2", "m3")
    wire(cell, "m2", [(xmn.drain[0], xmn.drain_y), (xmp.source[0], xmn.drain_y),
                      (xmp.source[0], xmp.source_y)])
    via(cell, 48.9, xmn.drain_y, "m2", "m3")
    wire(cell, "m3", [(48.9, xmn.drain_y), (48.9, 0.2)])
    label(cell, "m3", 48.9, 0.25, "hold")
    rect(cell, "m1", sp_head[0] - 0.125, 3.9, sp_head[0] + 0.125, 6.0)

    # route vpf: filter end to the source gate and the filter capacitor
    via(cell, vpf_head[0], 6.3, "m1", "m3")
    wire(cell, "m3", [(vpf_head[0], 6.3), (vpf_head[0], 5.2), (50.8, 5.2), (50.8, xmp.gate[2])])
    via(cell, 50.8, xmp.gate[2], "m1", "m3")
    wire(cell, "m3", [(vpf_head[0], 6.3), (vpf_head[0], xcf.gate[2]), (74.3, xcf.gate[2])])
    via(cell, 74.3, xcf.gate[2], "m1", "m3")

    # route sr and vpr: the replica diode and its sink
    x, y = sr_head
    rect(cell, "m1", x - 0.125, 4.75, x + 0.125, 6.0)
    rect(cell, "m1", xpr.columns[0] - 0.13, 4.75, x + 0.125, 5.05)
    extend(xpr, 0, 5.05)
    extend(xpr, 1, 6.0)
    diode(xpr, 1)
    rect(cell, "m1", xpr.columns[1] - 0.13, 2.3, xnr.columns[0] + 0.13, 2.6)

    # route the boost and timer nets between the lower half and the n-well row
    via(cell, xbb.drain[0], xbb.drain_y, "m2", "m3")
    wire(cell, "m3", [(xbb.drain[0], xbb.drain_y), (xbb.drain[0], TRACK_PB), (46.0, TRACK_PB)])
    via(cell, xbr.columns[0], 25.8, "m1", "m3")
    wire(cell, "m3", [(xbr.columns[0], 25.8), (xbr.columns[0], TRACK_BX), (52.6, TRACK_BX)])
    extend(xtn, 1, 26.6)
    via(cell, xtn.columns[1], 26.3, "m1", "m3")
    wire(cell, "m3", [(xtn.columns[1], 26.3), (xtn.columns[1], TRACK_TD),
                      (xtp.columns[1], TRACK_TD)])
    via(cell, 25.2, xtn.gate[2], "m1", "m3")
    wire(cell, "m3", [(25.2, xtn.gate[2]), (25.2, TRACK_TM), (58.6, TRACK_TM)])

    # route pb: boost diode and copy gates
    diode(xbp, 1)
    rect(cell, "m1", xbp.gate[1], xbp.gate[2] - 0.145, xbc.gate[0], xbp.gate[2] + 0.145)
    via(cell, 46.0, TRACK_PB, "m2", "m3")
    wire(cell, "m2", [(46.0, TRACK_PB), (46.0, xbp.gate[2])])
    on_bar(xbp, 46.0)

    # route bx: boost gate diode, boost output gate, copy, sink and kill drains
    diode(xbd, 1)
    rect(cell, "m1", xbd.gate[1], xbd.gate[2] - 0.145, xbo.gate[0], xbd.gate[2] + 0.145)
    via(cell, 52.6, TRACK_BX, "m2", "m3")
    wire(cell, "m2", [(52.6, TRACK_BX), (52.6, xbd.gate[2])])
    via(cell, 52.6, xbd.gate[2], "m1", "m2")
    on_column(xbd, 1)
    on_column(xbk, 1)
    wire(cell, "m2", [(xbc.drain[0], xbc.drain_y), (xbc.drain[0], 41.3), (xbk.columns[1], 41.3),
                      (xbk.columns[1], xbk.y0 + 0.25)])
    wire(cell, "m2", [(xbd.columns[1], xbd.y0 + 0.25), (xbd.columns[1], 41.3)])

    # route td: timer inverter output to the kill gate
    via(cell, 56.74, TRACK_TD, "m2", "m3")
    wire(cell, "m2", [(56.74, TRACK_TD), (56.74, xbk.gate[2])])
    on_bar(xbk, 56.74)
    via(cell, xtp.columns[1], TRACK_TD, "m2", "m3")
    on_column(xtp, 1, rise=0.21)
    wire(cell, "m2", [(xtp.columns[1], TRACK_TD), (xtp.columns[1], xtp.y0 + 0.21)])

    # route tm: timer source drain, timer capacitor and both inverter gates
    via(cell, 58.6, TRACK_TM, "m2", "m3")
    wire(cell, "m2", [(58.6, TRACK_TM), (58.6, 43.0), (xti.columns[0], 43.0),
                      (xti.columns[0], 44.75)])
    on_bar(xtp, 58.6)
    extend(xti, 0, 44.9)
    via(cell, xti.columns[0], 44.75, "m1", "m3")
    wire(cell, "m3", [(xti.columns[0], 44.75), (xti.columns[0], xtc[0].gate[2])])
    via(cell, xti.columns[0], xtc[0].gate[2], "m1", "m3")
    rect(cell, "m1", xtc[0].gate[1], xtc[0].gate[2] - 0.145, xtc[1].gate[0],
         xtc[0].gate[2] + 0.145)

    # route vbp: timer source gate from the left edge
    wire(cell, "m3", [(0.2, xti.gate[2]), (55.5, xti.gate[2])])
    via(cell, 55.5, xti.gate[2], "m1", "m3")
    label(cell, "m3", 0.25, xti.gate[2], "vbp")

    return library


if __name__ == "__main__":
    sys.exit(write(build, CELL))
