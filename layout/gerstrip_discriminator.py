# gerstrip discriminator layout

import sys

import gdstk

from devices import (Column, Fingers, Mos, Resistors, cut_column, label, rect, tap, tie_dummy, via,
                     wire, write)

CELL = "gerstrip_discriminator"

WIDTH = 73.0
HEIGHT = 50.5

# Matched group: the input pair, 26 fingers of 8 um each, interdigitated in pairs of fingers as
# A B B A about the row's middle, with two dummy fingers at each end tied to the tail.
PAIR = ("pfet_01v8_lvt", 8, 0.5)
PAIR_PATTERN = ["in" if index % 4 in (0, 3) else "ref" for index in range(26)]

# Matched group: the loads and their half-size copies, 8 um fingers in pairs, the loads about the
# middle as Lr Ll .. Ll Lr with the copies between them, two dummy fingers at each end.
LOADS = ("nfet_01v8", 8, 2)
LOAD_PATTERN = ["loadr", "loadl", "copyl", "copyr", "loadl", "loadr"]

# Matched group: the five mirror diodes and the ten sinks (six to ref, four to steer) in one row of
# 1/4 columns under one gate strip, each group mirrored about the diode in the middle, with a
# dummy column at each end.
MIRROR_ORDER = "RDTRDTRDRTDRTDR"
MIRROR_PITCH = 1.7

# Matched group: XRth's four units and XRin in one row of equal 0.69/8.46 segments, XRin in the
# middle and two units of XRth on each side, with a dummy segment at each end.
UNIT_RES = 8.46

# threshold current mirror: return, sense, copy, sense, return in pairs of 10/4 fingers
SENSE = ("pfet_01v8_lvt", 10, 4)
SENSE_PATTERN = ["return", "sense", "copy", "sense", "return"]

TAIL = ("pfet_01v8", 5, 1, 6)
MIRROR_P = ("pfet_01v8", 3, 2)
SMALL_N = ("nfet_01v8", 1, 0.15, 1)
SMALL_N_LVT = ("nfet_01v8_lvt", 1, 0.15, 1)

RAIL_BOTTOM = 0.57
RAIL_LOADS = 11.57
RAIL_TOP = 49.17

# bus channel over the nfet band, metal 2
BUS = {"mirror": 7.3, "ref": 7.9, "steer": 8.5, "vth": 9.1}
STAGE1_Y, STAGE2_Y = 22.3, 22.9
OUT_Y = 12.0

# metal 3 risers
REF_X, STAGE1_X, TAIL_X = 16.7, 15.4, 13.095
STAGE2_X, BUFFER_X, OUT_X = 2.7, 3.5, 5.6
LEFT_X, RIGHT_X = 30.0, 40.0
VTH_X, MIRROR_X = 71.3, 72.3


def doubled(pattern):
    """Each name twice, one finger pair each, with two dummy fingers at both ends."""
    return [None, None] + [name for name in pattern for _ in range(2)] + [None, None]


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # place the resistor row: dummy, XRth1, XRth2, XRin, XRth3, XRth4, dummy
    bank = Resistors(cell, 8.0, 3.6, [UNIT_RES] * 7, w=0.69)
    xs, bottom, top = bank.x, bank.bottom, bank.top
    bridge(cell, top, 1, 2)
    bridge(cell, top, 4, 5)
    for index in (2, 4):
        via(cell, xs[index], 2.0, "m1", "m2")
    wire(cell, "m2", [(xs[2], 2.0), (xs[4], 2.0)])
    for index in (0, 6):
        tie_dummy(cell, bank, index)
        rect(cell, "m1", xs[index] - 0.125, RAIL_BOTTOM, xs[index] + 0.125, bottom[index][1])

    # bring in up from the bottom edge and sense up to the pair
    via(cell, xs[3], 3.1, "m1", "m3")
    wire(cell, "m3", [(xs[3], 3.1), (xs[3], 0.25)])
    rect(cell, "m3", xs[3] - 0.25, 0.0, xs[3] + 0.25, 0.5)
    label(cell, "m3", xs[3], 0.25, "in")

    # place the mirror row under one gate strip
    roles = ["dummy"] + list(MIRROR_ORDER) + ["dummy"]
    columns = [Column(cell, "nfet_01v8", 18.2 + index * MIRROR_PITCH, 2.0, [(1, 4)]) for index in range(len(roles))]
    strip = columns[0].gates[0]
    heads = (columns[0].x0 - 0.6, columns[-1].x1 + 0.6)
    rect(cell, "poly", heads[0] - 0.2, strip[0], heads[1] + 0.2, strip[1])
    for x in heads:
        gate_head(cell, x, *strip)
        rect(cell, "m1", x - 0.145, columns[0].contacts[0][1] - 0.145, x + 0.145, BUS["mirror"] + 0.16)
        via(cell, x, BUS["mirror"], "m1", "m2")
    for role, column in zip(roles, columns):
        (x, low), (_, high) = column.contacts
        if role == "dummy":
            head = heads[0] if column is columns[0] else heads[-1]
            for y in (low, high):
                wire(cell, "m1", [(x, y), (head, y)], 0.29)
            continue
        rect(cell, "m1", x - 0.13, RAIL_BOTTOM, x + 0.13, low)
        bus_y = BUS[{"R": "ref", "D": "mirror", "T": "steer"}[role]]
        wire(cell, "m1", [(x, high), (x, bus_y)], 0.26)
        via(cell, x, bus_y, "m1", "m2")

    # place the hysteresis switches: XMkeep (ref, steer) and XMshift (steer, vth)
    keep = Mos(cell, 3.135, 3.0, *SMALL_N, buses=False)
    shift = Mos(cell, 5.235, 3.0, *SMALL_N, buses=False)
    for mos, nets in ((keep, ("ref", "steer")), (shift, ("steer", "vth"))):
        for x, net in zip(mos.columns, nets):
            wire(cell, "m1", [(x, mos.y1 - 0.2), (x, BUS[net])], 0.26)
            via(cell, x, BUS[net], "m1", "m2")

    # run the bus channel
    last = {role: column.x for role, column in zip(roles, columns)}
    spans = {"mirror": (heads[0], MIRROR_X), "ref": (keep.columns[0], last["R"]),
             "steer": (keep.columns[1], last["T"]), "vth": (shift.columns[1], VTH_X)}
    for net, y in BUS.items():
        wire(cell, "m2", [(spans[net][0], y), (spans[net][1], y)])

    # route vth from XRth1 to the bus, ref from XRth4 to its riser
    via(cell, xs[1], 3.1, "m1", "m3")
    wire(cell, "m3", [(xs[1], 3.1), (xs[1], BUS["vth"])])
    via(cell, xs[1], BUS["vth"], "m2", "m3")
    via(cell, xs[5], 2.56, "m1", "m2")
    wire(cell, "m2", [(xs[5], 2.56), (REF_X, 2.56)])
    via(cell, REF_X, 2.56, "m2", "m3")
    via(cell, REF_X, BUS["ref"], "m2", "m3")

    # place the loads, the right gates on an open top bar
    loads = Fingers(cell, 17.5, 13.0, *LOADS, doubled(LOAD_PATTERN), top=("loadr", "copyr"), open=("top",))
    nets = loads_nets(loads)
    load_bus = {"vss": 13.35, "left": 14.0, "right": 14.65}
    for index, (x, net) in enumerate(zip(loads.columns, nets)):
        if net in load_bus:
            via(cell, x, load_bus[net], "m1", "m2")
        if net == "left":
            rect(cell, "m1", x - 0.13, loads.bars["bottom"][2] - 0.145, x + 0.13, loads.y0)
        if net == "right":
            pad = min(loads.bars["top"], key=lambda end: abs((end[0] + end[1]) / 2 - x))
            rect(cell, "m1", x - 0.13, loads.y1, x + 0.13, pad[2] + 0.145)
            rect(cell, "m1", min(x - 0.13, pad[0]), pad[2] - 0.145, max(x + 0.13, pad[1]), pad[2] + 0.145)
        if net in ("stage1", "stage2"):
            y = STAGE1_Y if net == "stage1" else STAGE2_Y
            wire(cell, "m1", [(x, loads.y1), (x, y)], 0.26)
            via(cell, x, y, "m1", "m2")
    buses_and_dummies(cell, loads, load_bus)
    stage1_x = nets.index("stage1")
    wire(cell, "m2", [(loads.columns[stage1_x], STAGE1_Y), (STAGE1_X, STAGE1_Y)])
    wire(cell, "m2", [(loads.columns[nets.index("stage2")], STAGE2_Y), (STAGE2_X, STAGE2_Y)])

    # tie the loads' sources to the substrate rail under them
    tap(cell, "ptap", loads.x0, RAIL_LOADS - 0.17, 55.7, RAIL_LOADS + 0.17)
    for x in (loads.columns[0], loads.columns[-1]):
        via(cell, x, load_bus["vss"], "m1", "m2")
        wire(cell, "m2", [(x, load_bus["vss"]), (x, RAIL_LOADS)])
        via(cell, x, RAIL_LOADS, "m1", "m2")
    rect(cell, "m1", 55.3, RAIL_BOTTOM, 55.6, RAIL_LOADS + 0.145)

    # place the input pair in the tail well
    pair = Fingers(cell, 10.0, 25.0, *PAIR, doubled(PAIR_PATTERN), top=("in",))
    pair_bus = {"tail": 25.6, "left": 29.0, "right": 32.4}
    pair_nets = ["tail" if index % 2 == 0 or index in (1, len(pair.columns) - 2) else None
                 for index in range(len(pair.columns))]
    for index, owner in enumerate(pair.owners):
        if owner is not None and index % 2 == 0:
            pair_nets[index + 1] = "left" if owner == "in" else "right"
    for x, net in zip(pair.columns, pair_nets):
        via(cell, x, pair_bus[net], "m1", "m2")
    buses_and_dummies(cell, pair, pair_bus)
    for side in (-1, 1):
        x = pair.x0 - 0.53 if side < 0 else pair.x1 + 0.53
        tap(cell, "ntap", x - 0.17, pair.y0, x + 0.17, pair.y1)
        column = pair.columns[0] if side < 0 else pair.columns[-1]
        for y in (pair.y0 + 1.5, (pair.y0 + pair.y1) / 2, pair.y1 - 1.5):
            rect(cell, "m1", min(x, column), y - 0.145, max(x, column), y + 0.145)
    tap(cell, "ntap", pair.x0 - 0.7, 34.0, pair.x1 + 0.7, 34.34)
    rect(cell, "nwell", pair.x0 - 1.1, 24.3, pair.x1 + 1.1, 34.6)

    # route the pair: ref bar down to the ref riser, sense bar to XRin, drains to the loads
    wire(cell, "m3", [(REF_X, 2.56), (REF_X, pair.bars["bottom"][2])])
    via(cell, REF_X, pair.bars["bottom"][2], "m1", "m3")
    sense_y = pair.bars["top"][2]
    via(cell, xs[3], top[3][1], "m1", "m3")
    wire(cell, "m3", [(xs[3], top[3][1]), (xs[3], sense_y)])
    via(cell, xs[3], sense_y, "m1", "m3")
    for x, net in ((LEFT_X, "left"), (RIGHT_X, "right")):
        via(cell, x, pair_bus[net], "m2", "m3")
        via(cell, x, load_bus[net], "m2", "m3")
        wire(cell, "m3", [(x, load_bus[net]), (x, pair_bus[net])])

    # place the inverters, nfets over a substrate rail and pfets in the vdd well
    inv1n = Mos(cell, 1.5, 30.0, *SMALL_N_LVT, buses=False)
    inv2n = Mos(cell, 4.0, 30.0, *SMALL_N, buses=False)
    inv1p = Mos(cell, 1.5, 37.5, "pfet_01v8", 0.42, 0.15, 1, buses=False)
    inv2p = Mos(cell, 4.0, 37.5, "pfet_01v8", 2.4, 0.15, 1, buses=False)
    tap(cell, "ptap", 1.0, 28.6, 5.0, 28.94)
    rect(cell, "m1", 0.9, RAIL_BOTTOM, 1.2, 28.77)
    for mos in (inv1n, inv2n):
        x = mos.columns[0]
        via(cell, x, mos.y0 + 0.2, "m1", "m2")
        wire(cell, "m2", [(x, mos.y0 + 0.2), (x, 28.77)])
        via(cell, x, 28.77, "m1", "m2")

    # route stage2 to the first inverter's gates
    for mos in (inv1n, inv1p):
        gate_x0, gate_x1, bar_y = mos.gate
        rect(cell, "m1", gate_x0, bar_y - 0.145, STAGE2_X + 0.16, bar_y + 0.145)
        via(cell, STAGE2_X, bar_y, "m1", "m3")
    via(cell, STAGE2_X, STAGE2_Y, "m2", "m3")
    wire(cell, "m3", [(STAGE2_X, STAGE2_Y), (STAGE2_X, 41.5)])

    # route buffer: first inverter's drains, second inverter's gates, XMkeep's gate
    for mos in (inv1n, inv1p):
        via(cell, mos.columns[1], mos.y1 - 0.2, "m1", "m2")
    wire(cell, "m2", [(inv1n.columns[1], inv1n.y1 - 0.2), (inv1n.columns[1], inv1p.y1 - 0.2)])
    for mos in (inv2n, inv2p):
        gate_x0, gate_x1, bar_y = mos.gate
        rect(cell, "m1", BUFFER_X - 0.16, bar_y - 0.145, gate_x1, bar_y + 0.145)
        via(cell, BUFFER_X, bar_y, "m1", "m3")
    wire(cell, "m2", [(inv1n.columns[1], 33.0), (BUFFER_X, 33.0)])
    via(cell, BUFFER_X, 33.0, "m2", "m3")
    via(cell, BUFFER_X, keep.gate[2], "m1", "m3")
    wire(cell, "m3", [(BUFFER_X, keep.gate[2]), (BUFFER_X, inv2p.gate[2])])

    # route out: second inverter's drains, XMshift's gate, the left edge
    for mos in (inv2n, inv2p):
        y = mos.y1 - 0.2
        via(cell, mos.columns[1], y, "m1", "m2")
        wire(cell, "m2", [(mos.columns[1], y), (OUT_X, y)])
        via(cell, OUT_X, y, "m2", "m3")
    via(cell, OUT_X, shift.gate[2], "m1", "m3")
    wire(cell, "m3", [(OUT_X, shift.gate[2]), (OUT_X, inv2p.y1 - 0.2)])
    via(cell, OUT_X, OUT_Y, "m2", "m3")
    wire(cell, "m2", [(0.25, OUT_Y), (OUT_X, OUT_Y)])
    rect(cell, "m2", 0.0, OUT_Y - 0.25, 0.5, OUT_Y + 0.25)
    label(cell, "m2", 0.25, OUT_Y, "out")

    # place the top row in the vdd well: tails, second-stage mirror, threshold current mirror
    tails = Mos(cell, 6.5, 39.0, *TAIL)
    mirror = Fingers(cell, 16.0, 39.0, *MIRROR_P, ["mirror2", "mirror1", "mirror1", "mirror2"])
    sense = Fingers(cell, 28.0, 38.0, *SENSE, [name for name in SENSE_PATTERN for _ in range(2)])
    rect(cell, "nwell", 1.0, 36.2, sense.x1 + 0.6, 49.7)
    tap(cell, "ntap", 1.4, RAIL_TOP - 0.17, sense.x1 + 0.2, RAIL_TOP + 0.17)
    rect(cell, "m1", 0.0, RAIL_TOP - 0.27, WIDTH, HEIGHT)

    # route vdd: sources up to the well rail
    for mos in (inv1p, inv2p):
        x = mos.columns[0]
        rect(cell, "m1", x - 0.13, mos.y1 - 0.2, x + 0.13, RAIL_TOP)
    for x in tails.source_columns:
        rect(cell, "m1", x - 0.13, tails.y1 - 0.2, x + 0.13, RAIL_TOP)
    for rows, indices in ((mirror, (1, 3)), (sense, range(0, 11, 2))):
        for index in indices:
            x = rows.columns[index]
            rect(cell, "m1", x - 0.13, rows.y1 - 0.2, x + 0.13, RAIL_TOP)

    # route tail: pair sources up to the tail drains
    via(cell, TAIL_X, pair_bus["tail"], "m2", "m3")
    via(cell, TAIL_X, tails.drain_y, "m2", "m3")
    wire(cell, "m3", [(TAIL_X, pair_bus["tail"]), (TAIL_X, tails.drain_y)])

    # route vbp from the tail gates to the left edge
    vbp_y = tails.gate[2]
    via(cell, tails.gate[0] + 0.2, vbp_y, "m1", "m2")
    wire(cell, "m2", [(0.25, vbp_y), (tails.gate[0] + 0.2, vbp_y)])
    rect(cell, "m2", 0.0, vbp_y - 0.25, 0.5, vbp_y + 0.25)
    label(cell, "m2", 0.25, vbp_y, "vbp")

    # route stage1: the loads' copy drain to the mirror's diode and gate bar
    mirror_bar = mirror.bars["bottom"]
    via(cell, STAGE1_X, STAGE1_Y, "m2", "m3")
    wire(cell, "m3", [(STAGE1_X, STAGE1_Y), (STAGE1_X, mirror_bar[2])])
    via(cell, STAGE1_X, mirror_bar[2], "m2", "m3")
    wire(cell, "m2", [(STAGE1_X, mirror_bar[2]), (mirror_bar[0] + 0.3, mirror_bar[2])])
    via(cell, mirror_bar[0] + 0.3, mirror_bar[2], "m1", "m2")
    x = mirror.columns[2]
    rect(cell, "m1", x - 0.13, mirror_bar[2] - 0.145, x + 0.13, mirror.y0)

    # route stage2 on to the mirror's outer drains
    stage2_y = 41.5
    via(cell, STAGE2_X, stage2_y, "m2", "m3")
    wire(cell, "m2", [(STAGE2_X, stage2_y), (mirror.columns[4], stage2_y)])
    for index in (0, 4):
        via(cell, mirror.columns[index], stage2_y, "m1", "m2")

    # route the threshold current mirror: ith diodes, and ith, vth and mirror out to the right
    sense_bar = sense.bars["bottom"]
    sense_bus = {"ith": 39.0, "vth": 41.0, "mirror": 43.0}
    sense_nets = ["vdd", "vth", "vdd", "ith", "vdd", "mirror", "vdd", "ith", "vdd", "vth", "vdd"]
    for x, net in zip(sense.columns, sense_nets):
        if net == "ith":
            rect(cell, "m1", x - 0.13, sense_bar[2] - 0.145, x + 0.13, sense.y0)
        if net in sense_bus:
            via(cell, x, sense_bus[net], "m1", "m2")
    for net, y in sense_bus.items():
        first = sense.columns[sense_nets.index(net)]
        end = MIRROR_X if net == "mirror" else WIDTH - 0.25
        wire(cell, "m2", [(first, y), (end, y)])
    for net in ("ith", "vth"):
        y = sense_bus[net]
        rect(cell, "m2", WIDTH - 0.5, y - 0.25, WIDTH, y + 0.25)
        label(cell, "m2", WIDTH - 0.25, y, net)

    # drop vth and mirror down the right side to the bus channel
    for x, net in ((VTH_X, "vth"), (MIRROR_X, "mirror")):
        via(cell, x, sense_bus[net], "m2", "m3")
        via(cell, x, BUS[net], "m2", "m3")
        wire(cell, "m3", [(x, BUS[net]), (x, sense_bus[net])])

    # add the bottom substrate rail and label the supplies on both edges
    tap(cell, "ptap", 0.4, RAIL_BOTTOM - 0.17, WIDTH - 0.4, RAIL_BOTTOM + 0.17)
    rect(cell, "m1", 0.0, RAIL_BOTTOM - 0.25, WIDTH, RAIL_BOTTOM + 0.25)
    for x in (0.25, WIDTH - 0.25):
        label(cell, "m1", x, RAIL_BOTTOM, "vss")
        label(cell, "m1", x, RAIL_TOP, "vdd")

    return library


def loads_nets(loads):
    """Net of each loads column: sources between finger pairs, drains inside them."""
    drains = {"loadl": "left", "loadr": "right", "copyl": "stage1", "copyr": "stage2"}
    nets = ["vss"] * len(loads.columns)
    for index, owner in enumerate(loads.owners):
        if owner is not None and index % 2 == 0:
            nets[index + 1] = drains[owner]
    return nets


def bridge(cell, heads, first, last):
    (xa, y), (xb, _) = heads[first], heads[last]
    rect(cell, "m1", xa - 0.295, y - 0.17, xb + 0.295, y + 0.17)


def tie_heads(cell, row, heads, column):
    """Join two dummy heads to the column between their fingers."""
    x = row.columns[column]
    y = heads[0][2]
    rect(cell, "m1", heads[0][0], y - 0.145, heads[1][1], y + 0.145)
    rect(cell, "m1", x - 0.13, y, x + 0.13, row.y0)


def gate_head(cell, x, y0, y1):
    """Poly head of a horizontal gate strip with a column of contacts up to metal 1."""
    rect(cell, "poly", x - 0.2, y0, x + 0.2, y1)
    rect(cell, "npc", x - 0.19, y0 - 0.05, x + 0.19, y1 + 0.05)
    cut_column(cell, "licon", x, y0 + 0.05, y1 - 0.05, 0.17, 0.17, 0.03)
    rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
    cut_column(cell, "mcon", x, y0 + 0.05, y1 - 0.05, 0.17, 0.19, 0.03)
    rect(cell, "m1", x - 0.145, y0 + 0.02, x + 0.145, y1 - 0.02)


def buses_and_dummies(cell, row, buses):
    """Metal 2 buses across a finger row, and its end dummies' heads tied to their outer columns."""
    for net, y in buses.items():
        wire(cell, "m2", [(row.columns[0], y), (row.columns[-1], y)], 0.3)
    for head in row.heads:
        rect(cell, "m1", head[0], head[2] - 0.145, head[1], head[2] + 0.145)
    tie_heads(cell, row, row.heads[:2], 1)
    tie_heads(cell, row, row.heads[2:], len(row.columns) - 2)


if __name__ == "__main__":
    sys.exit(write(build, CELL))
