# gerstrip trim DAC layout

import sys

import gdstk

from devices import Column, Mos, cut_column, label, rect, tap, via, wire, write

CELL = "gerstrip_trimdac"

# unit stack from the bottom: sink, switch, cascode (width, length)
UNIT = [(0.55, 14), (0.42, 0.5), (1.0, 1.0)]
SINK = [(0.55, 14)]
FIXED_MIRROR = ("pfet_01v8_lvt", 4, 4, 4)
REFERENCE_MIRROR = ("pfet_01v8_lvt", 1, 4, 4)
DIODE_STACK = ("nfet_01v8", 0.42, 10, 2)

# Matched group: the fifteen code units, the eight fixed units and the reference sink sit in one row
# of identical sink columns under one vbn gate strip, with dummies at both ends. Each bit, the fixed
# units and the reference with its inner dummy take mirrored pairs about bit 0 in the centre column,
# so every bit and the fixed current share one centroid. The pairs by distance from the centre:
ROLES = ["trim3", "fixed", "trim2", "fixed", "trim3", "trim1", "fixed", "trim3", "trim2", "fixed",
         "trim3"]

# Matched pair: the fixed mirror's diode and copy, two 4/4 fingers each as A B B A under one gate bar.

PITCH = 2.0
FIRST_X = 2.2
COLUMN_Y = 1.2
WIDTH = 58.2
HEIGHT = 30.2

RAIL_BOTTOM = 0.57
RAIL_MIDDLE = 20.17
RAIL_TOP = 28.67

# m2 lines over the sink gates and buses over the drains
LINES = {"trim0": 12.0, "trim1": 12.8, "trim2": 13.6, "trim3": 14.4, "vdd": 15.2}
ITH_Y = 18.6
FIXED_Y = 19.3
HEAD_X = 0.78
VSS_X = WIDTH - 0.25


def roles():
    """Role of each column from the left: dummies, the reference pair, then the units about bit 0."""
    outer = ROLES[::-1]
    return ["dummy", "dummy"] + outer + ["trim0"] + ROLES + ["reference", "dummy"]


def build():
    library = gdstk.Library()
    cell = library.new_cell(CELL)
    columns = []

    # place the sink row
    for index, role in enumerate(roles()):
        x = FIRST_X + index * PITCH
        stack = UNIT if role.startswith(("trim", "fixed")) else SINK
        columns.append((role, Column(cell, "nfet_01v8", x, COLUMN_Y, stack)))
    first, last = columns[0][1], columns[-1][1]
    sink_gate = first.gates[0]

    # draw the vbn gate strip with a contact head at each end
    left_head, right_head = first.x0 - 1.0, last.x1 + 0.6
    rect(cell, "poly", left_head - 0.2, sink_gate[0], right_head + 0.2, sink_gate[1])
    for x in (left_head, right_head):
        gate_head(cell, x, *sink_gate)

    # draw the cascode strip over the unit columns, its head on the right
    units = [column for role, column in columns if role.startswith(("trim", "fixed"))]
    cascode_gate = units[0].gates[2]
    cascode_head = right_head + 0.9
    rect(cell, "poly", units[0].x0 - 0.13, cascode_gate[0], cascode_head + 0.2, cascode_gate[1])
    gate_head(cell, cascode_head, *cascode_gate)

    # draw each switch gate with a head to the right, dropped to its line
    switch_gate = units[0].gates[1]
    for role, column in columns:
        if not role.startswith(("trim", "fixed")):
            continue
        x = column.x + HEAD_X
        rect(cell, "poly", column.x - 0.34, switch_gate[0], x + 0.17, switch_gate[1])
        switch_y = (switch_gate[0] + switch_gate[1]) / 2
        box_cut(cell, x, switch_y)
        line_y = LINES["vdd" if role == "fixed" else role]
        wire(cell, "m1", [(x, switch_y), (x, line_y)], 0.26)
        via(cell, x, line_y, "m1", "m2")

    # run the lines from the left edge to the last switch, vdd on to its riser
    vdd_x = WIDTH - 1.0
    for name, y in LINES.items():
        xs = [column.x + HEAD_X for role, column in columns
              if role == name or (name == "vdd" and role == "fixed")]
        start, end = (min(xs), vdd_x) if name == "vdd" else (0.25, max(xs))
        wire(cell, "m2", [(start, y), (end, y)])
        if name != "vdd":
            rect(cell, "m2", 0.0, y - 0.25, 0.5, y + 0.25)
            label(cell, "m2", 0.25, y, name)

    # add the substrate rails and the well rail
    tap(cell, "ptap", 0.4, RAIL_BOTTOM - 0.17, WIDTH - 0.4, RAIL_BOTTOM + 0.17)
    tap(cell, "ptap", 2.0, RAIL_MIDDLE - 0.17, WIDTH - 2.0, RAIL_MIDDLE + 0.17)
    rect(cell, "m1", 0.0, RAIL_BOTTOM - 0.25, WIDTH, RAIL_BOTTOM + 0.25)

    # route the sink sources down to the bottom rail
    for role, column in columns:
        x, y = column.contacts[0]
        if role != "dummy":
            rect(cell, "m1", x - 0.13, RAIL_BOTTOM, x + 0.13, y)

    # tie the dummies to vbn at the nearer head
    for role, column in columns:
        if role != "dummy":
            continue
        head = left_head if column.x < WIDTH / 2 else right_head
        for x, y in column.contacts:
            wire(cell, "m1", [(x, y), (head, y)], 0.29)
    for head in (left_head, right_head):
        rect(cell, "m1", head - 0.145, first.contacts[0][1] - 0.145, head + 0.145, first.contacts[1][1] + 0.145)

    # route the unit drains to ith or to the fixed mirror
    for role, column in columns:
        if not role.startswith(("trim", "fixed")):
            continue
        x, y = column.contacts[-1]
        bus_y = FIXED_Y if role == "fixed" else ITH_Y
        wire(cell, "m1", [(x, y), (x, bus_y)], 0.26)
        via(cell, x, bus_y, "m1", "m2")
    fixed_columns = [column.x for role, column in columns if role == "fixed"]
    ith_columns = [column.x for role, column in columns if role.startswith("trim")]
    wire(cell, "m2", [(min(fixed_columns), FIXED_Y), (max(fixed_columns), FIXED_Y)])
    wire(cell, "m2", [(min(ith_columns), ITH_Y), (WIDTH - 0.25, ITH_Y)])
    rect(cell, "m2", WIDTH - 0.5, ITH_Y - 0.25, WIDTH, ITH_Y + 0.25)
    label(cell, "m2", WIDTH - 0.25, ITH_Y, "ith")

    # place the fixed mirror (columns fixed, vdd, ith, vdd, fixed) and the cascode gate devices
    fixed = Mos(cell, 12.055, 23.8, *FIXED_MIRROR, buses=False)
    reference = Mos(cell, 34.9, 26.0, *REFERENCE_MIRROR, buses=False)
    stack = Mos(cell, 34.5, 21.4, *DIODE_STACK, buses=False)
    rect(cell, "nwell", 11.0, 22.9, 53.2, 29.3)
    tap(cell, "ntap", 11.6, RAIL_TOP - 0.17, 52.6, RAIL_TOP + 0.17)
    rect(cell, "m1", 0.0, RAIL_TOP - 0.25, WIDTH, RAIL_TOP + 0.25)

    # join each diode's drain column to its gate bar
    diode(cell, fixed, 0)
    diode(cell, fixed, 4)
    diode(cell, reference, 4)
    diode(cell, stack, 2)

    # route vdd: mirror sources up to the well rail, the fixed switches' line up the right side
    for mos, index in ((fixed, 1), (fixed, 3), (reference, 1), (reference, 3)):
        x = mos.columns[index]
        rect(cell, "m1", x - 0.13, mos.y1, x + 0.13, RAIL_TOP)
    via(cell, vdd_x, LINES["vdd"], "m2", "m3")
    via(cell, vdd_x, RAIL_TOP, "m1", "m3")
    wire(cell, "m3", [(vdd_x, LINES["vdd"]), (vdd_x, RAIL_TOP)])

    # route vss: the stack's source column round its gate bar to the middle rail
    x, y = stack.columns[0], (stack.y0 + stack.y1) / 2
    wire(cell, "m1", [(x, y), (x - 0.5, y), (x - 0.5, RAIL_MIDDLE)], 0.26)

    # join the middle rail to the bottom rail up the right edge, so vss is not left to the substrate
    rect(cell, "m1", 56.0, RAIL_MIDDLE - 0.145, VSS_X + 0.145, RAIL_MIDDLE + 0.145)
    for y in (RAIL_BOTTOM, RAIL_MIDDLE):
        via(cell, VSS_X, y, "m1", "m3")
    wire(cell, "m3", [(VSS_X, RAIL_BOTTOM), (VSS_X, RAIL_MIDDLE)])

    # route fixed: bus up to the diode column
    riser(cell, fixed.columns[0], FIXED_Y, (fixed.y0 + fixed.y1) / 2, "m2")

    # route ith: bus up to the copy's drain column
    riser(cell, fixed.columns[2], ITH_Y, (fixed.y0 + fixed.y1) / 2, "m2")

    # route the reference drain (gate) up to the reference mirror's diode
    reference_column = next(column for role, column in columns if role == "reference")
    x, y = reference_column.contacts[-1]
    wire(cell, "m1", [(x, y), (x, 17.2)], 0.26)
    riser(cell, x, 17.2, reference.y0 + 0.2, "m1")

    # route vcas: cascode head, stack diode, reference copies
    vcas_x = cascode_head
    cascode_y = (cascode_gate[0] + cascode_gate[1]) / 2
    vcas_top = reference.y1 - 0.2
    via(cell, vcas_x, cascode_y, "m1", "m3")
    wire(cell, "m3", [(vcas_x, cascode_y), (vcas_x, vcas_top)])
    via(cell, vcas_x, stack.gate[2], "m2", "m3")
    wire(cell, "m2", [(stack.columns[2], stack.gate[2]), (vcas_x, stack.gate[2])])
    via(cell, stack.columns[2], stack.gate[2], "m1", "m2")
    via(cell, vcas_x, vcas_top, "m2", "m3")
    wire(cell, "m2", [(reference.columns[0], vcas_top), (vcas_x, vcas_top)])
    for index in (0, 2):
        via(cell, reference.columns[index], vcas_top, "m1", "m2")

    # route vbn from the left head up to the top edge
    vbn_y = (sink_gate[0] + sink_gate[1]) / 2
    via(cell, left_head, vbn_y, "m1", "m3")
    wire(cell, "m3", [(left_head, vbn_y), (left_head, HEIGHT - 0.25)])
    rect(cell, "m3", left_head - 0.25, HEIGHT - 0.5, left_head + 0.25, HEIGHT)
    label(cell, "m3", left_head, HEIGHT - 0.25, "vbn")

    # label the supplies on both edges
    for x in (0.25, WIDTH - 0.25):
        label(cell, "m1", x, RAIL_BOTTOM, "vss")
        label(cell, "m1", x, RAIL_TOP, "vdd")

    return library


def gate_head(cell, x, y0, y1):
    """Poly head of a horizontal gate strip with a column of contacts up to metal 1."""
    rect(cell, "poly", x - 0.2, y0, x + 0.2, y1)
    cuts_y0, cuts_y1 = y0 + 0.05, y1 - 0.05
    rect(cell, "npc", x - 0.19, cuts_y0 - 0.1, x + 0.19, cuts_y1 + 0.1)
    cut_column(cell, "licon", x, cuts_y0, cuts_y1, 0.17, 0.17, 0.03)
    rect(cell, "li", x - 0.085, y0, x + 0.085, y1)
    cut_column(cell, "mcon", x, cuts_y0, cuts_y1, 0.17, 0.19, 0.03)
    rect(cell, "m1", x - 0.145, cuts_y0 - 0.03, x + 0.145, cuts_y1 + 0.03)


def box_cut(cell, x, y):
    """Contact from a switch gate head up to a metal 1 pad."""
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def diode(cell, mos, index):
    """Join a drain column of a bar-gated MOS to its gate bar in metal 1."""
    x = mos.columns[index]
    gate_x0, gate_x1, bar_y = mos.gate
    rect(cell, "m1", x - 0.13, bar_y - 0.145, x + 0.13, mos.y0 + 0.2)
    rect(cell, "m1", min(x - 0.13, gate_x0), bar_y - 0.145, max(x + 0.13, gate_x1), bar_y + 0.145)


def riser(cell, x, y0, y1, bottom):
    """Metal 3 from a wire on layer bottom at (x, y0) up to a metal 1 column at (x, y1)."""
    via(cell, x, y0, bottom, "m3")
    via(cell, x, y1, "m1", "m3")
    wire(cell, "m3", [(x, y0), (x, y1)])


if __name__ == "__main__":
    sys.exit(write(build, CELL))
