# gerstrip bias cell layout

import sys

import gdstk

from devices import (IsolatedWells, Mim, Mos, MosRow, Resistors, edge_pin, join_segments, rect,
                     tap, tie_dummy, via, wire, write)

CELL = "gerstrip_bias"

# block edges and supply rails
RIGHT = 77.0
RAIL_Y = 0.72
VDD_Y = 13.77
VDD_X = 75.75
VSS_X = 76.75
VSS_BAR_Y = 32.9

# device rows: nfets at the bottom, the isolated cascodes and the pfets above them
ROW_N = 2.4
WELL_Y = 13.4
ROW_P = 16.1
WELL_TOP = 31.8

# devices: kind, finger width, length
# Every mirror finger keeps its schematic width, because the kit's narrow-width terms move
# the copies if a device is split into narrower fingers.
LEVEL_DEVICE = ("nfet_01v8_lvt", 10, 1)
LEVEL_MIRROR = ("pfet_01v8", 10, 1)
LOAD_MIRROR = ("pfet_01v8", 10, 1)
INJECTOR_REFERENCE = ("pfet_01v8_lvt", 1.54, 1)
REFERENCE = ("nfet_01v8", 5, 1)
INJECTOR_SINK = ("nfet_01v8", 10, 1)
LEVEL_SINK = ("nfet_01v8", 2.5, 1)
THRESHOLD_MIRROR = ("nfet_01v8", 5, 1)
CASCODE_SINK = ("nfet_01v8", 6.8, 1)
CASCODE_DIODE = ("nfet_01v8", 7, 1)
AMPLIFIER_CASCODE_DIODE = ("nfet_01v8_lvt", 1.35, 0.15)
DAC_DIODE = ("nfet_01v8", 2.9, 1)
LEVEL_DIODE = ("nfet_01v8_lvt", 4, 0.15)
THRESHOLD_SINK = ("nfet_01v8", 6, 5)

# finger lengths of the level mirror by drain: XPV (vin), XPF (fx), XP11 (pv)
LEVEL_LENGTHS = {"vin": 1, "fx": 1, "pv": 1}

# res_high_po segments: 300k filters in 13, the vbl filter in 5
# XR5 and XR3 carry 10 uA and set vbnc and vcas, so each stays one segment: a second segment
# would add its head's 0.9k and move both levels by 9 mV.
FILTER_RES = [23.03] * 13
LEVEL_RES = [19.88] * 5
CASCODE_RES_N = 29.4
CASCODE_RES_C = 29.2
BANK_X = 1.0
BANK_Y = 34.6
CASCODE_BANK_X = 71.6
CASCODE_BANK_Y = 3.6

# MOS capacitors: kind, finger width, length, fingers
CAP_N = ("nfet_01v8_lvt", 40, 10, 2)
CAP_P = ("pfet_01v8_lvt", 40, 10, 1)
CAP_VBL = ("nfet_01v8_lvt", 20, 10, 1)
CAP_Y = 64.6
TOP = CAP_Y + 41.3

# MIM sides
LOOP_CAP = 16.0
CAL_CAP = 7.07

# metal 3 risers in the device rows
X_BLD, X_DV, X_VIN, X_FD = 2.005, 9.0, 18.155, 19.7
X_FX, X_VTH, X_PV, X_IREF, X_ITHR = 33.0, 34.435, 36.145, 38.525, 45.0
X_ITH, X_VBNC_LOW, X_C5, X_C3 = 50.835, 51.845, 53.135, 54.345
X_PD, X_CD, X_VBNC, X_VBNT, X_PID = 59.6, 61.525, 62.815, 65.395, 67.4
X_VBNT_PIN = 64.5

# metal 3 risers above the bank: filter outputs, capacitor gates
X_OUT_VBL = 56.2
X_GATE = {"vbn": 10.0, "vcas": 41.0, "vbp": 50.0, "vpi": 60.0}
X_CAL = 71.5
INJ_Y = 100.0

# metal 2 tracks: between the device rows, under the bank, above the bank
VTH_Y, ITH_Y, VBNC_Y = 10.2, 11.2, 6.5
CHANNEL_Y = {"pd": 27.6, "pid": 28.3, "cd": 29.0, "c5": 29.7, "c3": 30.4}
TRACK_Y = {"vbl": 60.4, "vbp": 61.1, "vpi": 61.8, "vcas": 62.5, "vbn": 63.2}


def riser(cell, x, y0, y1, low="m2", high="m2"):
    """Metal 3 from y0 to y1 with a via stack down to low at y0 and to high at y1."""
    for y, layer in ((y0, low), (y1, high)):
        if layer != "m3":
            via(cell, x, y, layer, "m3")
    wire(cell, "m3", [(x, y0), (x, y1)])


def to_rail(cell, x, y, rail_y):
    """Metal 2 from a bus to a tap rail's metal 1."""
    wire(cell, "m2", [(x, y), (x, rail_y)])
    via(cell, x, rail_y, "m1", "m2")


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # place XMV (A) and XMF (B) as islands A B B A along x
    # vth - vbl is the discriminator's reference offset, so the vbl and vth branches are matched
    # device for device: XMV with XMF here, XKV with XKF and XPV with XPF above.
    level_a = ["bld", "dv", "bld", "dv", "bld"]
    level_b = ["vth", "fd", "vth", "fd", "vth"]
    level = MosRow(cell, 3.0, ROW_N, *LEVEL_DEVICE,
                   level_a + [None] + level_b + [None] + level_b + [None] + level_a,
                   rows={"bld": 2.85, "dv": 3.55, "vth": 4.25, "fd": 4.95})
    xn4 = MosRow(cell, 1.2, ROW_N, *LEVEL_DIODE, ["vss", "bld"], rows={"vss": None, "bld": 2.85},
                 diodes=("bld",))
    xms = MosRow(cell, 29.0, ROW_N, *THRESHOLD_SINK, ["vss", "vth"],
                 rows={"vss": 2.85, "vth": 4.25})

    # place XKV and XKF side by side in identical p-wells over one deep n-well
    ring_width = 8 * 1.29 + 0.29 + 2 * 0.94
    wells = IsolatedWells(cell, 3.2, WELL_Y, [ring_width] * 2, 10 + 1.27 + 0.87)
    cascode_rows = {"dv": ROW_P + 0.45, "fd": ROW_P + 0.45, "fx": ROW_P + 8.85,
                    "vin": ROW_P + 9.55}
    xkv = MosRow(cell, *wells.origin(0), *LEVEL_DEVICE, ["dv", "vin"] * 4 + ["dv"],
                 rows=cascode_rows, diodes=("vin",))
    xkf = MosRow(cell, *wells.origin(1), *LEVEL_DEVICE, ["fd", "fx"] * 4 + ["fd"],
                 rows=cascode_rows)

    # place XPV (vin) and XPF (fx) common-centroid about their reference XP11 (pv)
    pattern = "vin fx fx vin pv vin fx fx vin".split()
    columns = ["vdd"]
    for drain in pattern:
        columns += [drain, "vdd"]
    lengths = []
    for drain in pattern:
        lengths += [LEVEL_LENGTHS[drain]] * 2
    mirror = MosRow(cell, 34.3, ROW_P, *LEVEL_MIRROR, columns, lengths=lengths,
                    rows={"vdd": ROW_P + 0.45, "fx": ROW_P + 8.85, "vin": ROW_P + 9.55,
                          "pv": ROW_P + 1.15},
                    diodes=("pv",))

    # place the pd mirror side by side along x: XP1 (pd), XP3 (cd), XP5 (vbnc), XP6 (vbnt)
    loads = MosRow(cell, 58.8, ROW_P, *LOAD_MIRROR,
                   ["pd", "vdd", "cd", None, "vbnc", "vdd", "vbnt"],
                   rows={"vdd": ROW_P + 0.45, "pd": ROW_P + 1.15, "cd": ROW_P + 1.85,
                         "vbnc": ROW_P + 2.55, "vbnt": ROW_P + 3.25},
                   diodes=("pd",))
    xp2 = MosRow(cell, 66.6, ROW_P, *INJECTOR_REFERENCE, ["vdd", "pid"], diodes=("pid",))

    # merge the pfets' n-well with the deep n-well's ring
    rect(cell, "nwell", wells.x1 - 1.03, WELL_Y - 0.4, 70.3, WELL_TOP)

    # place the iref mirror side by side along x: XN11 (pv), XNREF (iref), XN1 (pd), XN2 (pid)
    xn11 = MosRow(cell, 36.0, ROW_N, *LEVEL_SINK, ["pv", "vss"],
                  rows={"pv": 4.25, "vss": 2.85})
    references = MosRow(cell, 38.6, ROW_N, *REFERENCE, ["iref", "vss", "pd"],
                        rows={"iref": 3.55, "vss": 2.85, "pd": 5.65}, diodes=("iref",))
    xn2 = MosRow(cell, 42.5, ROW_N, *INJECTOR_SINK, ["vss", "pid"],
                 rows={"vss": 2.85, "pid": 4.95})
    for left, right in ((xn11, references), (references, xn2)):
        rect(cell, "m1", left.gate[1], left.gate[2] - 0.145, right.gate[0], left.gate[2] + 0.145)

    # place the threshold mirror, XN6 and XN7 on one source, and the cascode gate references
    ithrs = MosRow(cell, 45.5, ROW_N, *THRESHOLD_MIRROR, ["ithr", "vss", "c7"],
                   rows={"vss": 2.85, "ithr": 3.55, "c7": 4.25}, diodes=("ithr",))
    xn8 = MosRow(cell, 49.4, ROW_N, *CASCODE_SINK, ["c7", "ith"],
                 rows={"c7": 4.25, "ith": 2.85})
    xn5 = MosRow(cell, 51.7, ROW_N, *CASCODE_DIODE, ["vbnc", "c5"],
                 rows={"c5": 2.85, "vbnc": 3.55}, diodes=("vbnc",))
    xn3 = MosRow(cell, 54.2, ROW_N, *AMPLIFIER_CASCODE_DIODE, ["c3", "cd"],
                 rows={"c3": 2.85, "cd": 3.55}, diodes=("cd",))
    xn9 = MosRow(cell, 56.0, ROW_N, *DAC_DIODE, ["vss", "vbnt"],
                 rows={"vss": 2.85, "vbnt": 4.25}, diodes=("vbnt",))

    # add the substrate rail and the vdd rail
    tap(cell, "ptap", 0.3, RAIL_Y - 0.17, RIGHT - 0.3, RAIL_Y + 0.17)
    rect(cell, "m1", 0.0, 0.0, RIGHT, RAIL_Y + 0.145)
    tap(cell, "ntap", 3.4, VDD_Y - 0.17, 69.74, VDD_Y + 0.17)
    tap(cell, "ntap", 69.4, VDD_Y + 0.17, 69.74, WELL_TOP - 0.3)
    rect(cell, "li", 69.485, VDD_Y, 69.655, WELL_TOP - 0.34)
    rect(cell, "m1", 69.425, VDD_Y, 69.715, WELL_TOP - 0.31)
    rect(cell, "m1", 69.5, VDD_Y - 0.145, RIGHT, VDD_Y + 0.145)

    # route vss
    for mos in (xn11, references, xn2, ithrs, xn9, xms):
        for column in mos.at["vss"]:
            to_rail(cell, column, 2.85, RAIL_Y)
    rect(cell, "m1", 0.0, 4.1, xn4.at["vss"][0], 4.4)

    # route vdd
    for column in mirror.at["vdd"][2::2] + loads.at["vdd"] + xp2.at["vdd"]:
        to_rail(cell, column, ROW_P + 0.45, VDD_Y)

    # tie the cascode bodies to their sources
    for mos, ring in ((xkv, wells.rings[0]), (xkf, wells.rings[1])):
        x = ring[0] + 0.17
        source = "dv" if mos is xkv else "fd"
        wire(cell, "m2", [(x, ROW_P + 0.45), (mos.at[source][0], ROW_P + 0.45)])
        via(cell, x, ROW_P + 0.45, "m1", "m2")

    # route vin
    wire(cell, "m2", [(xkv.bus["vin"][1], ROW_P + 9.55), (mirror.bus["vin"][0], ROW_P + 9.55)])
    riser(cell, X_VIN, level.gate[2], ROW_P + 9.55, low="m1")
    gate_x = xkf.gate[0] + 0.2
    via(cell, gate_x, xkf.gate[2], "m1", "m2")
    via(cell, X_VIN, xkf.gate[2], "m2", "m3")
    wire(cell, "m2", [(X_VIN, xkf.gate[2]), (gate_x, xkf.gate[2])])

    # route fx
    wire(cell, "m2", [(xkf.bus["fx"][1], ROW_P + 8.85), (mirror.bus["fx"][0], ROW_P + 8.85)])
    riser(cell, X_FX, xms.gate[2], ROW_P + 8.85, low="m1")

    # route dv and fd
    riser(cell, X_DV, 3.55, ROW_P + 0.45)
    riser(cell, X_FD, 4.95, ROW_P + 0.45)

    # route bld
    wire(cell, "m2", [(xn4.at["bld"][0], 2.85), (level.bus["bld"][0], 2.85)])

    # route vth to the right edge
    wire(cell, "m2", [(level.bus["vth"][1], 4.25), (xms.at["vth"][0], 4.25)])
    right_pin(cell, "vth", X_VTH, 4.25, VTH_Y)

    # route pv
    riser(cell, X_PV, 4.25, mirror.gate[2], high="m1")

    # route iref and ithr to their risers
    wire(cell, "m2", [(X_IREF, 3.55), (references.at["iref"][0], 3.55)])
    wire(cell, "m2", [(X_ITHR, 3.55), (ithrs.at["ithr"][0], 3.55)])

    # route c7, and ith to the right edge
    wire(cell, "m2", [(ithrs.at["c7"][0], 4.25), (xn8.at["c7"][0], 4.25)])
    right_pin(cell, "ith", X_ITH, 2.85, ITH_Y)

    # route vbnc
    rect(cell, "m1", xn8.gate[1], xn8.gate[2] - 0.145, xn5.at["vbnc"][0], xn8.gate[2] + 0.145)
    riser(cell, X_VBNC, VBNC_Y, loads.rows["vbnc"])
    wire(cell, "m2", [(X_VBNC_LOW, VBNC_Y), (X_VBNC, VBNC_Y)])
    riser(cell, X_VBNC_LOW, 3.55, VBNC_Y)

    # route vbnt to the bottom edge
    riser(cell, X_VBNT, 4.25, loads.rows["vbnt"])
    wire(cell, "m2", [(xn9.at["vbnt"][0], 4.25), (X_VBNT, 4.25)])
    wire(cell, "m2", [(X_VBNT_PIN, 4.25), (X_VBNT_PIN, 0.25)])
    edge_pin(cell, "m2", "vbnt", "bottom", 0.0, X_VBNT_PIN)

    # route pd, pid, cd, c5 and c3 up to the channel under the bank
    wire(cell, "m2", [(references.at["pd"][0], 5.65), (X_PD, 5.65)])
    riser(cell, X_PD, 5.65, CHANNEL_Y["pd"])
    via(cell, X_PD, loads.gate[2], "m1", "m3")
    wire(cell, "m2", [(xn2.at["pid"][0], 4.95), (X_PID, 4.95)])
    riser(cell, X_PID, 4.95, CHANNEL_Y["pid"])
    via(cell, X_PID, xp2.gate[2], "m1", "m3")
    wire(cell, "m2", [(xn3.at["cd"][0], 3.55), (X_CD, 3.55)])
    riser(cell, X_CD, 3.55, CHANNEL_Y["cd"])
    via(cell, X_CD, loads.rows["cd"], "m2", "m3")
    wire(cell, "m2", [(X_CD, loads.rows["cd"]), (loads.at["cd"][0], loads.rows["cd"])])
    riser(cell, X_C5, 2.85, CHANNEL_Y["c5"])
    riser(cell, X_C3, 2.85, CHANNEL_Y["c3"])

    # place the filter bank: dummy, vbl, vbp, vpi, vcas, vbn, dummy
    # Every segment has one width, pitch and orientation, so the 300k filters track one another.
    lengths = [LEVEL_RES[0]] + LEVEL_RES + FILTER_RES * 4 + [FILTER_RES[0]]
    bank = Resistors(cell, BANK_X, BANK_Y, lengths)
    heads = {}
    first = 1
    for name, count in (("vbl", 5), ("vbp", 13), ("vpi", 13), ("vcas", 13), ("vbn", 13)):
        heads[name] = join_segments(cell, bank, first, count)
        first += count

    # place XR5 and XR3 between dummies, lower heads on vss
    sources = Resistors(cell, CASCODE_BANK_X, CASCODE_BANK_Y,
                        [CASCODE_RES_N] * 2 + [CASCODE_RES_C] * 2)
    for index in range(4):
        x, y = sources.bottom[index]
        rect(cell, "m1", x - 0.125, RAIL_Y, x + 0.125, y)
    for index in (0, 3):
        tie_dummy(cell, sources, index)

    # feed the resistors from the channel
    for net, source_x, head in (("pd", X_PD, heads["vbp"][0]), ("pid", X_PID, heads["vpi"][0]),
                                ("cd", X_CD, heads["vcas"][0]), ("c5", X_C5, sources.top[1]),
                                ("c3", X_C3, sources.top[2])):
        track_y = CHANNEL_Y[net]
        wire(cell, "m2", [(source_x, track_y), (head[0], track_y)])
        riser(cell, head[0], track_y, head[1] + 0.6, high="m1")
    riser(cell, X_IREF, 3.55, heads["vbn"][0][1] + 0.6, high="m1")
    riser(cell, X_BLD, 2.85, heads["vbl"][0][1] + 0.6, high="m1")

    # ground the bank's right dummy
    x, y = bank.bottom[-1]
    via(cell, x, VSS_BAR_Y, "m1", "m2")
    wire(cell, "m2", [(x, VSS_BAR_Y), (VSS_X, VSS_BAR_Y)])
    tie_dummy(cell, bank, len(bank.x) - 1)

    # ground the bank's left dummy to the left edge
    tie_dummy(cell, bank, 0, layer="m2")
    x, y = bank.bottom[0]
    rect(cell, "m1", 0.0, y - 0.15, x + 0.125, y + 0.15)

    # place XCBL beside the bank and XCF over it
    xcbl = Mos(cell, 55.6, 35.0, *CAP_VBL, buses=False)
    tap(cell, "ptap", 54.9, xcbl.y0, 55.24, xcbl.y1)
    rect(cell, "m1", 54.925, VSS_BAR_Y, 55.215, xcbl.y1 + 0.3)
    rect(cell, "m1", 54.925, xcbl.y1, xcbl.x1 - 0.015, xcbl.y1 + 0.3)
    for column in xcbl.columns:
        rect(cell, "m1", column - 0.13, xcbl.y0, column + 0.13, xcbl.y1 + 0.3)
    via(cell, 55.07, VSS_BAR_Y, "m1", "m2")
    xcf = Mim(cell, 58.0, 37.5, LOOP_CAP, LOOP_CAP)
    via(cell, xcf.bottom_x, 38.0, "m2", "m3")
    wire(cell, "m2", [(xcf.bottom_x, 38.0), (xcf.bottom_x, VSS_BAR_Y)])

    # run fx to XCF's top plate
    wire(cell, "m3", [(X_FX, ROW_P + 8.85), (X_FX, 26.3)])
    via(cell, X_FX, 26.3, "m3", "m4")
    wire(cell, "m4", [(X_FX, 26.3), (60.0, 26.3), (60.0, 41.0)])

    # place the filter capacitors between tap strips
    xcfn = Mos(cell, 1.04, CAP_Y, *CAP_N, buses=False)
    xcfc = Mos(cell, 23.05, CAP_Y, *CAP_N, buses=False)
    xcfp = Mos(cell, 46.04, CAP_Y, *CAP_P, buses=False)
    xcfi = Mos(cell, 57.76, CAP_Y, *CAP_P, buses=False)
    rect(cell, "nwell", 45.0, CAP_Y - 0.8, 69.4, CAP_Y + 40.4)
    bar_y = CAP_Y + 40.3
    for kind, x in (("ptap", 0.3), ("ptap", 22.31), ("ptap", 44.32), ("ntap", 45.3),
                    ("ntap", 57.02), ("ntap", 68.74)):
        tap(cell, kind, x, CAP_Y, x + 0.34, CAP_Y + 40)
        rect(cell, "m1", x + 0.025, CAP_Y + 39.9, x + 0.315, bar_y + 0.15)
    for mos in (xcfn, xcfc, xcfp, xcfi):
        for column in mos.columns:
            rect(cell, "m1", column - 0.13, mos.y1, column + 0.13, bar_y + 0.15)

    # tie the capacitor plates to their supplies
    rect(cell, "m1", 0.0, bar_y - 0.15, 44.635, bar_y + 0.15)
    rect(cell, "m1", 45.325, bar_y - 0.15, VDD_X + 0.15, bar_y + 0.15)
    rect(cell, "m1", VDD_X - 0.15, VDD_Y, VDD_X + 0.15, bar_y + 0.15)

    # run the filter outputs to the left edge and the capacitor gates
    outputs = {"vbl": heads["vbl"][1], "vbp": heads["vbp"][1], "vpi": heads["vpi"][1],
               "vcas": heads["vcas"][1], "vbn": heads["vbn"][1]}
    gates = {"vbn": xcfn, "vcas": xcfc, "vbp": xcfp, "vpi": xcfi}
    for name, (x, y) in outputs.items():
        track_y = TRACK_Y[name]
        riser(cell, x, y, track_y, low="m1")
        end = X_OUT_VBL if name == "vbl" else max(x, X_GATE[name])
        wire(cell, "m2", [(0.15, track_y), (end, track_y)])
        edge_pin(cell, "m2", name, "left", 0.0, track_y)
        if name in gates:
            riser(cell, X_GATE[name], track_y, gates[name].gate[2], high="m1")
    riser(cell, X_OUT_VBL, xcbl.gate[2], TRACK_Y["vbl"], low="m1")

    # run iref and ithr to the top edge
    via(cell, X_ITHR, 3.55, "m2", "m3")
    for name, x in (("iref", X_IREF), ("ithr", X_ITHR)):
        wire(cell, "m3", [(x, 3.55), (x, TOP - 0.25)])
        edge_pin(cell, "m3", name, "top", TOP, x)

    # place XCAL in the top right corner, cal on its top plate
    xcal = Mim(cell, 68.0, 96.5, CAL_CAP, CAL_CAP)
    wire(cell, "m4", [(X_CAL, xcal.y1 - 1.0), (X_CAL, TOP - 0.7)])
    via(cell, X_CAL, TOP - 0.7, "m3", "m4")
    wire(cell, "m3", [(X_CAL, TOP - 0.7), (X_CAL, TOP - 0.25)])
    edge_pin(cell, "m3", "cal", "top", TOP, X_CAL)
    wire(cell, "m3", [(xcal.x1 - 0.5, INJ_Y), (RIGHT - 0.25, INJ_Y)])
    edge_pin(cell, "m3", "inj", "right", RIGHT, INJ_Y)

    # run the supplies to the edges
    rect(cell, "m1", 0.0, 0.0, 0.5, bar_y + 0.15)
    rect(cell, "m2", VSS_X - 0.25, 0.0, RIGHT, TOP)
    via(cell, VSS_X, RAIL_Y, "m1", "m2")
    via(cell, 0.25, 0.45, "m1", "m2")
    edge_pin(cell, "m2", "vss", "left", 0.0, 0.45)
    wire(cell, "m2", [(0.15, VDD_Y), (3.6, VDD_Y)])
    via(cell, 3.6, VDD_Y, "m1", "m2")
    edge_pin(cell, "m2", "vdd", "left", 0.0, VDD_Y)

    return library


def right_pin(cell, name, x, y0, y):
    """Rise from a bus at y0 to y, then run on metal 2 and 3 to a pin on the right edge."""
    riser(cell, x, y0, y)
    wire(cell, "m2", [(x, y), (VDD_X - 0.6, y)])
    riser(cell, VDD_X - 0.6, y, y, high="m3")
    wire(cell, "m3", [(VDD_X - 0.6, y), (RIGHT - 0.25, y)])
    edge_pin(cell, "m3", name, "right", RIGHT, y)


if __name__ == "__main__":
    sys.exit(write(build, CELL))
