# SKY130 device drawing for gdstk

import datetime
import os
import sys

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut, its size, lower and upper landing pads
CUTS = {
    ("li", "m1"): ("mcon", 0.17, (0.17, 0.33), (0.29, 0.29)),
    ("m1", "m2"): ("via1", 0.15, (0.32, 0.32), (0.32, 0.32)),
    ("m2", "m3"): ("via2", 0.20, (0.37, 0.37), (0.5, 0.5)),
    ("m3", "m4"): ("via3", 0.20, (0.5, 0.5), (0.5, 0.5)),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
WIRE = {"li": 0.17, "m1": 0.3, "m2": 0.3, "m3": 0.4, "m4": 0.4}

GRID = 0.005

# Written into every GDS in place of the build time, so a rebuild gives the same bytes
TIMESTAMP = datetime.datetime(2000, 1, 1)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer_number, datatype=datatype))


def box(cell, layer, x, y, width, height):
    rect(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def spread(start, end, size, space, margin):
    """Centres of cuts of one size spread evenly between start and end, with margin at each end."""
    span = end - start - 2 * margin
    count = max(1, int((span - size) // (size + space)) + 1)
    pitch = (span - size) / (count - 1) if count > 1 else 0
    first = start + margin + size / 2 if count > 1 else (start + end) / 2
    return [snap(first + index * pitch) for index in range(count)]


def cut_row(cell, layer, x0, x1, y, size, space, margin):
    for x in spread(x0, x1, size, space, margin):
        box(cell, layer, x, y, size, size)


def cut_column(cell, layer, x, y0, y1, size, space, margin):
    for y in spread(y0, y1, size, space, margin):
        box(cell, layer, x, y, size, size)


def via(cell, x, y, bottom, top):
    """Stacked vias from layer bottom up to layer top, centred on (x, y)."""
    low = STACK.index(bottom)
    for index in range(low, STACK.index(top)):
        lower, upper = STACK[index], STACK[index + 1]
        name, size, lower_pad, upper_pad = CUTS[(lower, upper)]
        box(cell, name, x, y, size, size)
        box(cell, lower, x, y, *lower_pad)
        box(cell, upper, x, y, *upper_pad)


def wire(cell, layer, points, width=None):
    """Manhattan wire through points, with square ends extended by half its width."""
    width = width or WIRE[layer]
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - width / 2, min(ya, yb) - width / 2,
             max(xa, xb) + width / 2, max(ya, yb) + width / 2)


def label(cell, layer, x, y, text, size=0.5):
    """Port label with a pin shape under it."""
    pin_layer, pin_type = PIN[layer]
    cell.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)),
                             (snap(x + size / 2), snap(y + size / 2)),
                             layer=pin_layer, datatype=pin_type))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=pin_layer, texttype=pin_type))
    text_layer, text_type = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=text_layer, texttype=text_type))


PIN_SIZE = 0.5


def edge_pin(cell, layer, name, side, edge, along):
    """Pin of PIN_SIZE square on layer with one side on the block edge."""
    half = PIN_SIZE / 2
    if side in ("left", "right"):
        x, y = edge + (half if side == "left" else -half), along
    else:
        x, y = along, edge + (half if side == "bottom" else -half)
    box(cell, layer, x, y, PIN_SIZE, PIN_SIZE)
    label(cell, layer, x, y, name, PIN_SIZE)
    return x, y


def implants(cell, kind, x0, y0, x1, y1):
    """Source and drain implant of a MOS over the box, and the low-Vt implant for an lvt kind."""
    implant = "psdm" if kind.startswith("pfet") else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def finger_row(x, l, count, end, gap):
    """Left edges of count gate fingers from x, the contact columns between them, and the right edge."""
    gates = [x + end + index * (l + gap) for index in range(count)]
    columns = [x + end / 2] + [gate + l + gap / 2 for gate in gates[:-1]] + [gates[-1] + l + end / 2]
    return gates, columns, gates[-1] + l + end


class Mos:
    """Multi-finger MOS in a row of vertical fingers, left diffusion edge at x, bottom at y.

    Columns alternate source and drain from the left. Sources reach a metal 2 bus near the
    bottom of the diffusion and drains one near the top. The gates join in a poly bar below
    the diffusion, with a metal 1 strip on it.
    """

    END = 0.29
    GAP = 0.29
    BAR = 0.30
    BAR_HEIGHT = 0.33
    ENDCAP = 0.13

    def __init__(self, cell, x, y, kind, w, l, fingers, buses=True, bus_inset=0.55):
        self.kind, self.w, self.l, self.fingers = kind, w, l, fingers
        self.gates, self.columns, self.x1 = finger_row(x, l, fingers, self.END, self.GAP)
        self.x0 = x
        self.y0, self.y1 = y, y + w

        # draw diffusion and implants
        rect(cell, "diff", self.x0, self.y0, self.x1, self.y1)
        implants(cell, kind, self.x0, self.y0, self.x1, self.y1)

        # draw the gate fingers and their bar
        bar_top = self.y0 - self.BAR
        bar_bottom = bar_top - self.BAR_HEIGHT
        for gate in self.gates:
            rect(cell, "poly", gate, bar_bottom, gate + l, self.y1 + self.ENDCAP)
        rect(cell, "poly", self.gates[0], bar_bottom, self.gates[-1] + l, bar_top)
        bar_y = (bar_top + bar_bottom) / 2
        gate_x0, gate_x1 = self.gates[0], self.gates[-1] + l
        if gate_x1 - gate_x0 < 0.33:
            gate_x0, gate_x1 = (gate_x0 + gate_x1) / 2 - 0.165, (gate_x0 + gate_x1) / 2 + 0.165
            rect(cell, "poly", gate_x0, bar_bottom, gate_x1, bar_top)
        cut_row(cell, "licon", gate_x0, gate_x1, bar_y, 0.17, 0.17, 0.08)
        rect(cell, "npc", gate_x0 - 0.1, bar_bottom - 0.02, gate_x1 + 0.1, bar_top + 0.02)
        rect(cell, "li", gate_x0, bar_y - 0.085, gate_x1, bar_y + 0.085)
        cut_row(cell, "mcon", gate_x0, gate_x1, bar_y, 0.17, 0.19, 0.06)
        rect(cell, "m1", gate_x0, bar_y - 0.145, gate_x1, bar_y + 0.145)
        self.gate = (gate_x0, gate_x1, bar_y)

        # contact the source and drain columns
        for column in self.columns:
            cut_column(cell, "licon", column, self.y0, self.y1, 0.17, 0.17, 0.06)
            rect(cell, "li", column - 0.085, self.y0 - 0.03, column + 0.085, self.y1 + 0.03)
            cut_column(cell, "mcon", column, self.y0, self.y1, 0.17, 0.19, 0.06)
            rect(cell, "m1", column - 0.13, self.y0, column + 0.13, self.y1)

        # strap sources and drains to their buses
        self.source_columns = self.columns[0::2]
        self.drain_columns = self.columns[1::2]
        if not buses:
            return
        self.source_y = self.y0 + bus_inset
        self.drain_y = self.y1 - bus_inset
        for column in self.source_columns:
            box(cell, "via1", column, self.source_y, 0.15, 0.15)
        for column in self.drain_columns:
            box(cell, "via1", column, self.drain_y, 0.15, 0.15)
        rect(cell, "m2", self.source_columns[0] - 0.16, self.source_y - 0.25,
             self.source_columns[-1] + 0.16, self.source_y + 0.25)
        rect(cell, "m2", self.drain_columns[0] - 0.16, self.drain_y - 0.25,
             self.drain_columns[-1] + 0.16, self.drain_y + 0.25)
        self.source = (self.source_columns[0], self.source_columns[-1], self.source_y)
        self.drain = (self.drain_columns[0], self.drain_columns[-1], self.drain_y)


def stack(cell, x, y, kind, w, l, fingers, count):
    """count rows of one Mos size without buses, stacked as closely as their gate bars allow."""
    pitch = w + Mos.ENDCAP + 0.21 + Mos.BAR + Mos.BAR_HEIGHT
    return [Mos(cell, x, y + index * pitch, kind, w, l, fingers, buses=False)
            for index in range(count)]


def tie_row(cell, mos):
    """Join every column and the gate bar of a dummy row in metal 1."""
    x0, x1, bar_y = mos.gate
    rect(cell, "m1", mos.columns[0] - 0.13, mos.y0, mos.columns[-1] + 0.13, mos.y1)
    rect(cell, "m1", mos.columns[0] - 0.13, bar_y - 0.145, mos.columns[0] + 0.13, mos.y0)
    rect(cell, "m1", mos.columns[0] - 0.13, bar_y - 0.145, x0, bar_y + 0.145)


class Fingers:
    """Row of vertical gate fingers over one diffusion, left edge at x, bottom at y.

    owners names the device of each finger from the left, None for a dummy. The fingers of
    devices in top join in a poly bar above the diffusion, the others in one below, and each
    dummy gets a contacted poly head of its own below. A bar named in open is contacted over
    its end fingers only, so that column strips can pass over it. Columns alternate between
    the fingers as in Mos and carry metal 1 strips; the caller straps them to its buses.
    """

    END = 0.29
    GAP = 0.29
    BAR = 0.35
    BAR_HEIGHT = 0.33
    ENDCAP = 0.13

    def __init__(self, cell, x, y, kind, w, l, owners, top=(), open=()):
        self.owners = list(owners)
        self.gates, self.columns, self.x1 = finger_row(x, l, len(owners), self.END, self.GAP)
        self.x0 = x
        self.y0, self.y1 = y, y + w

        # draw diffusion and implants
        rect(cell, "diff", self.x0, self.y0, self.x1, self.y1)
        implants(cell, kind, self.x0, self.y0, self.x1, self.y1)

        # draw the fingers down or up to their bars
        low = (self.y0 - self.BAR - self.BAR_HEIGHT, self.y0 - self.BAR)
        high = (self.y1 + self.BAR, self.y1 + self.BAR + self.BAR_HEIGHT)
        self.bars, self.heads = {}, []
        for gate, owner in zip(self.gates, owners):
            if owner is None:
                rect(cell, "poly", gate, low[0], gate + l, self.y1 + self.ENDCAP)
                self.heads.append(self._contact(cell, gate, gate + l, low))
            elif owner in top:
                rect(cell, "poly", gate, self.y0 - self.ENDCAP, gate + l, high[1])
            else:
                rect(cell, "poly", gate, low[0], gate + l, self.y1 + self.ENDCAP)
        for side, span, chosen in (("bottom", low, lambda owner: owner is not None and owner not in top),
                                   ("top", high, lambda owner: owner in top)):
            mine = [gate for gate, owner in zip(self.gates, owners) if chosen(owner)]
            if mine:
                rect(cell, "poly", mine[0], span[0], mine[-1] + l, span[1])
                if side in open:
                    self.bars[side] = [self._contact(cell, gate, gate + l, span) for gate in (mine[0], mine[-1])]
                else:
                    self.bars[side] = self._contact(cell, mine[0], mine[-1] + l, span)
            # one npc strip along each level, so that heads and bars close together never leave a gap
            if mine or (side == "bottom" and self.heads):
                rect(cell, "npc", self.x0, span[0] - 0.02, self.x1, span[1] + 0.02)

        # contact the columns
        for column in self.columns:
            cut_column(cell, "licon", column, self.y0, self.y1, 0.17, 0.17, 0.06)
            rect(cell, "li", column - 0.085, self.y0 - 0.03, column + 0.085, self.y1 + 0.03)
            cut_column(cell, "mcon", column, self.y0, self.y1, 0.17, 0.19, 0.06)
            rect(cell, "m1", column - 0.13, self.y0, column + 0.13, self.y1)

    def _contact(self, cell, x0, x1, span):
        """Contacts along a poly bar or head up to a metal 1 strip; returns (x0, x1, y)."""
        y = (span[0] + span[1]) / 2
        if x1 - x0 < 0.33:
            x0, x1 = (x0 + x1) / 2 - 0.165, (x0 + x1) / 2 + 0.165
            rect(cell, "poly", x0, span[0], x1, span[1])
        cut_row(cell, "licon", x0, x1, y, 0.17, 0.17, 0.08)
        rect(cell, "li", x0, y - 0.085, x1, y + 0.085)
        cut_row(cell, "mcon", x0, x1, y, 0.17, 0.19, 0.06)
        rect(cell, "m1", x0, y - 0.145, x1, y + 0.145)
        return x0, x1, y

    def columns_of(self, owner):
        """Columns beside each finger of a device."""
        found = set()
        for index, name in enumerate(self.owners):
            if name == owner:
                found.update((index, index + 1))
        return sorted(found)


class Column:
    """Vertical diffusion strip centred on x from y upward, crossed by horizontal gates.

    devices gives each device's width and length from the bottom. Contact rows sit at both
    ends and in the gaps listed in contacted (gap 1 lies above the first gate); other gaps
    are bare. The caller draws the gate poly over gates and reaches each contact row's metal 1
    pad at contacts.
    """

    END = 0.29
    GAP = 0.4
    # In a bare gap the wider device keeps this much of its width beyond its gate
    OVERHANG = 0.26

    def __init__(self, cell, kind, x, y, devices, contacted=()):
        self.x, self.gates, self.contacts = x, [], []
        halves = [w / 2 for w, _ in devices]
        self.y0 = y
        rect(cell, "diff", x - halves[0], y, x + halves[0], y + self.END)
        self._contact(cell, x, y + self.END / 2, devices[0][0])
        cursor = y + self.END
        for index, (w, l) in enumerate(devices):
            rect(cell, "diff", x - w / 2, cursor, x + w / 2, cursor + l)
            self.gates.append((cursor, cursor + l))
            cursor += l
            if index + 1 == len(devices):
                break
            gap = 2 * self.END if index + 1 in contacted else self.GAP
            upper = devices[index + 1][0] / 2
            step = gap / 2
            if index + 1 not in contacted:
                step = self.OVERHANG if halves[index] >= upper else gap - self.OVERHANG
            rect(cell, "diff", x - halves[index], cursor, x + halves[index], cursor + step)
            rect(cell, "diff", x - upper, cursor + step, x + upper, cursor + gap)
            if index + 1 in contacted:
                self._contact(cell, x, cursor + gap / 2, min(w, 2 * upper))
            cursor += gap
        rect(cell, "diff", x - halves[-1], cursor, x + halves[-1], cursor + self.END)
        self._contact(cell, x, cursor + self.END / 2, devices[-1][0])
        self.y1 = cursor + self.END
        self.x0, self.x1 = x - max(halves), x + max(halves)

        # implants around the strip
        implants(cell, kind, self.x0, self.y0, self.x1, self.y1)

    def _contact(self, cell, x, y, w):
        """Contact row across the strip, with li and a metal 1 pad."""
        cuts = spread(x - w / 2, x + w / 2, 0.17, 0.17, 0.06)
        for cut in cuts:
            box(cell, "licon", cut, y, 0.17, 0.17)
        rect(cell, "li", cuts[0] - 0.085, y - 0.165, cuts[-1] + 0.085, y + 0.165)
        mcons = spread(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.19, 0)
        for cut in mcons:
            box(cell, "mcon", cut, y, 0.17, 0.17)
        half = max(0.145, (mcons[-1] - mcons[0]) / 2 + 0.115)
        rect(cell, "m1", x - half, y - 0.145, x + half, y + 0.145)
        self.contacts.append((x, y))


class MosRow:
    """Fingers of one gate in a row, with a net named for each source and drain column.

    columns lists the nets from the left, and None breaks the diffusion there, so devices that
    share only their gate can be interleaved. Each net gets a metal 2 bus at its row of rows (by
    default from 0.45 above the diffusion's bottom, 0.7 apart, in the order the nets appear),
    with a via on each of its columns, unless its row is None. The columns of nets in diodes also drop onto the gate
    strip in metal 1. lengths, one per finger, may shorten fingers inside their slots of length
    l, so the columns stay where they are.
    """

    def __init__(self, cell, x, y, kind, w, l, columns, rows=None, diodes=(), lengths=None,
                 gap=1.0):
        self.kind, self.w, self.l = kind, w, l
        self.y0, self.y1 = y, y + w

        # lay out the islands: a column, then a finger slot and a column for each next net
        islands, island = [], []
        self.columns, slots = [], []
        position = x
        for net in columns + [None]:
            if net is None:
                islands.append((island[0][1] - Mos.END / 2, island[-1][1] + Mos.END / 2))
                position = islands[-1][1] + gap
                island = []
                continue
            if island:
                slots.append(position)
                position += l + Mos.GAP
                column_x = slots[-1] + l + Mos.GAP / 2
            else:
                column_x = position + Mos.END / 2
                position += Mos.END
            island.append((net, column_x))
            self.columns.append((net, column_x))
        self.x0, self.x1 = islands[0][0], islands[-1][1]
        lengths = lengths or [l] * len(slots)
        self.gates = [(slot + (l - length) / 2, slot + (l + length) / 2)
                      for slot, length in zip(slots, lengths)]

        # draw each island's diffusion and implants
        for x0, x1 in islands:
            rect(cell, "diff", x0, self.y0, x1, self.y1)
            implants(cell, kind, x0, self.y0, x1, self.y1)
        self.islands = islands

        # draw the gate fingers and their bar
        bar_top = self.y0 - Mos.BAR
        bar_bottom = bar_top - Mos.BAR_HEIGHT
        for gate_x0, gate_x1 in self.gates:
            rect(cell, "poly", gate_x0, bar_bottom, gate_x1, self.y1 + Mos.ENDCAP)
        gate_x0, gate_x1 = self.gates[0][0], self.gates[-1][1]
        if gate_x1 - gate_x0 < 0.33:
            gate_x0, gate_x1 = (gate_x0 + gate_x1) / 2 - 0.165, (gate_x0 + gate_x1) / 2 + 0.165
        rect(cell, "poly", gate_x0, bar_bottom, gate_x1, bar_top)
        bar_y = (bar_top + bar_bottom) / 2
        cut_row(cell, "licon", gate_x0, gate_x1, bar_y, 0.17, 0.17, 0.08)
        rect(cell, "npc", gate_x0 - 0.1, bar_bottom - 0.02, gate_x1 + 0.1, bar_top + 0.02)
        rect(cell, "li", gate_x0, bar_y - 0.085, gate_x1, bar_y + 0.085)
        cut_row(cell, "mcon", gate_x0, gate_x1, bar_y, 0.17, 0.19, 0.06)
        strip_x0, strip_x1 = gate_x0, gate_x1
        for net, column_x in self.columns:
            if net in diodes:
                strip_x0, strip_x1 = min(strip_x0, column_x - 0.13), max(strip_x1, column_x + 0.13)
        rect(cell, "m1", strip_x0, bar_y - 0.145, strip_x1, bar_y + 0.145)
        self.gate = (gate_x0, gate_x1, bar_y)

        # assign the bus rows
        nets = []
        for net, _ in self.columns:
            if net not in nets:
                nets.append(net)
        self.rows = dict(rows or {})
        for net in nets:
            if net not in self.rows:
                self.rows[net] = self.y0 + 0.45 + 0.7 * nets.index(net)
        top = max([self.y1] + [row + 0.16 for row in self.rows.values() if row is not None])

        # contact the columns and join each net on its bus
        self.at = {}
        for net, column_x in self.columns:
            self.at.setdefault(net, []).append(column_x)
            cut_column(cell, "licon", column_x, self.y0, self.y1, 0.17, 0.17, 0.06)
            rect(cell, "li", column_x - 0.085, self.y0 - 0.03, column_x + 0.085, self.y1 + 0.03)
            cut_column(cell, "mcon", column_x, self.y0, self.y1, 0.17, 0.19, 0.06)
            if net in diodes:
                rect(cell, "m1", column_x - 0.13, bar_y, column_x + 0.13, self.y1)
            row = self.rows[net]
            if row is None:
                rect(cell, "m1", column_x - 0.13, self.y0, column_x + 0.13, self.y1)
                continue
            rect(cell, "m1", column_x - 0.13, self.y0, column_x + 0.13, max(self.y1, row + 0.16))
            box(cell, "via1", column_x, row, 0.15, 0.15)
        self.bus = {}
        for net in nets:
            row = self.rows[net]
            if row is None:
                continue
            xs = self.at[net]
            rect(cell, "m2", xs[0] - 0.16, row - 0.25, xs[-1] + 0.16, row + 0.25)
            self.bus[net] = (xs[0], xs[-1], row)
        self.top = top


def tap(cell, kind, x0, y0, x1, y1):
    """Substrate (ptap) or well (ntap) strip with li and metal 1 along it."""
    rect(cell, "tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        y = (y0 + y1) / 2
        cut_row(cell, "licon", x0, x1, y, 0.17, 0.17, 0.12)
        rect(cell, "li", x0 + 0.04, y - 0.085, x1 - 0.04, y + 0.085)
        cut_row(cell, "mcon", x0, x1, y, 0.17, 0.19, 0.12)
        rect(cell, "m1", x0 + 0.01, y - 0.145, x1 - 0.01, y + 0.145)
    else:
        x = (x0 + x1) / 2
        cut_column(cell, "licon", x, y0, y1, 0.17, 0.17, 0.12)
        rect(cell, "li", x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
        cut_column(cell, "mcon", x, y0, y1, 0.17, 0.19, 0.12)
        rect(cell, "m1", x - 0.145, y0 + 0.01, x + 0.145, y1 - 0.01)


def tap_ring(cell, kind, x0, y0, x1, y1, width=0.34):
    """Closed tap ring whose outer edge is the given box."""
    tap(cell, kind, x0, y0, x1, y0 + width)
    tap(cell, kind, x0, y1 - width, x1, y1)
    tap(cell, kind, x0, y0 + width, x0 + width, y1 - width)
    tap(cell, kind, x1 - width, y0 + width, x1, y1 - width)

    # join the corners in li and metal 1
    for x in (x0 + width / 2, x1 - width / 2):
        rect(cell, "li", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1)
        rect(cell, "m1", x - 0.145, y0 + 0.1, x + 0.145, y1 - 0.1)


class IsolatedWells:
    """Deep n-well at (x, y) holding one isolated p-well for each p-tap ring width.

    The n-well rings the deep n-well, 0.4 outside and 1.03 inside its edge, and a stripe of it
    separates the p-wells. Each p-well is ringed by a p-tap 0.4 inside its n-well, with room for
    a device placed at (ring x0 + 0.94, ring y0 + 1.27) whose top stays 0.87 under the ring's.
    """

    MARGIN = 1.43

    def __init__(self, cell, x, y, widths, height, stripe=1.27):
        self.rings = []
        ring_x = x + self.MARGIN
        ring_y0, ring_y1 = y + self.MARGIN, y + self.MARGIN + height
        for width in widths:
            self.rings.append((ring_x, ring_y0, ring_x + width, ring_y1))
            ring_x += width + 0.8 + stripe
        self.x0, self.y0 = x, y
        self.x1, self.y1 = self.rings[-1][2] + self.MARGIN, ring_y1 + self.MARGIN
        rect(cell, "dnwell", self.x0, self.y0, self.x1, self.y1)
        rect(cell, "nwell", self.x0 - 0.4, self.y0 - 0.4, self.x1 + 0.4, self.y0 + 1.03)
        rect(cell, "nwell", self.x0 - 0.4, self.y1 - 1.03, self.x1 + 0.4, self.y1 + 0.4)
        rect(cell, "nwell", self.x0 - 0.4, self.y0 - 0.4, self.x0 + 1.03, self.y1 + 0.4)
        rect(cell, "nwell", self.x1 - 1.03, self.y0 - 0.4, self.x1 + 0.4, self.y1 + 0.4)
        for left, right in zip(self.rings, self.rings[1:]):
            rect(cell, "nwell", left[2] + 0.4, self.y0, right[0] - 0.4, self.y1)
        for ring in self.rings:
            tap_ring(cell, "ptap", *ring)

    def origin(self, index):
        """Lower left corner of the diffusion of a device in the given p-well."""
        ring = self.rings[index]
        return ring[0] + 0.94, ring[1] + 1.27


class Resistors:
    """Row of straight res_high_po segments of width w (0.35 or 0.69), left body edge at x, bodies from y.

    lengths gives each segment's body length. Heads sit below and above the body, each with
    its slotted contact, li and a metal 1 pad.
    """

    W = 0.35
    PITCH = 0.83
    HEAD = 2.08

    def __init__(self, cell, x, y, lengths, w=W):
        self.w = w
        pitch = self.PITCH + w - self.W
        self.x = [x + w / 2 + index * pitch for index in range(len(lengths))]
        self.bottom, self.top = [], []
        half = w / 2
        top = y + max(lengths)
        # the wide head takes two mcon columns, as the kit's 0.69 um device does
        mcons = [0.0] if w < 0.5 else [-0.18, 0.18]
        for xc, length in zip(self.x, lengths):
            y1 = y + length
            rect(cell, "polyres", xc - half, y, xc + half, y1)
            rect(cell, "poly", xc - half, y - self.HEAD, xc + half, y1 + self.HEAD)
            rect(cell, "licon", xc - 0.095, y - 2.0, xc + 0.095, y)
            rect(cell, "licon", xc - 0.095, y1, xc + 0.095, y1 + 2.0)
            rect(cell, "li", xc - half, y - self.HEAD, xc + half, y + 0.08)
            rect(cell, "li", xc - half, y1 - 0.08, xc + half, y1 + self.HEAD)
            for offset in mcons:
                cut_column(cell, "mcon", xc + offset, y - self.HEAD + 0.095, y - 0.015, 0.17, 0.19, 0)
                cut_column(cell, "mcon", xc + offset, y1 + 0.015, y1 + self.HEAD - 0.095, 0.17, 0.19, 0)
            rect(cell, "m1", xc - half + 0.05, y - self.HEAD + 0.03, xc + half - 0.05, y + 0.055)
            rect(cell, "m1", xc - half + 0.05, y1 - 0.055, xc + half - 0.05, y1 + self.HEAD - 0.03)
            self.bottom.append((xc, y - self.HEAD / 2))
            self.top.append((xc, y1 + self.HEAD / 2))
            rect(cell, "npc", xc - half - 0.095, y - self.HEAD - 0.095, xc + half + 0.095, y1 + self.HEAD + 0.095)
        x0, x1 = self.x[0] - half, self.x[-1] + half
        rect(cell, "psdm", x0 - 0.11, y - self.HEAD - 0.11, x1 + 0.11, top + self.HEAD + 0.11)
        rect(cell, "rpm", x0 - 0.46, y - self.HEAD - 0.2, x1 + 0.46, top + self.HEAD + 0.2)
        self.x0, self.x1 = x0 - 0.46, x1 + 0.46
        self.y0, self.y1 = y - self.HEAD - 0.2, top + self.HEAD + 0.2


class Mim:
    """cap_mim_m3_1 of w by l with its lower left capm corner at (x, y).

    The top plate is reached on metal 4 over a via 3 array. The bottom plate, the metal 3
    under it, extends 1.66 to the right, where vias from below can land on it.
    """

    def __init__(self, cell, x, y, w, l):
        rect(cell, "capm", x, y, x + w, y + l)
        rect(cell, "m3", x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)
        rect(cell, "m4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        inset = 0.45
        rows = int((l - 2 * inset - 0.2) // 0.4) + 1
        for row in range(rows):
            cut_row(cell, "via3", x + inset - 0.2, x + w - inset + 0.2, y + inset + 0.1 + row * 0.4,
                    0.2, 0.2, 0.2)
        self.bottom_x = x + w + 1.2
        self.x0, self.y0, self.x1, self.y1 = x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2


# series segments, dummies and supply stubs

def join_segments(cell, bank, first, count):
    """Join count segments from index first in series, first at the top, then alternating.

    Returns the lower head of the first segment and the free head of the last.
    """
    for index in range(count - 1):
        heads = bank.top if index % 2 == 0 else bank.bottom
        (xa, y), (xb, _) = heads[first + index], heads[first + index + 1]
        rect(cell, "m1", xa - 0.125, y - 0.17, xb + 0.125, y + 0.17)
    ends = bank.bottom[first], (bank.top if count % 2 else bank.bottom)[first + count - 1]
    return ends


def tie_dummy(cell, bank, index, layer="m3", offset=0.5):
    """Strap a dummy segment's heads together, above the lower head's centre by offset."""
    (x, y_low), (_, y_high) = bank.bottom[index], bank.top[index]
    via(cell, x, y_low + offset, "m1", layer)
    via(cell, x, y_high, "m1", layer)
    wire(cell, layer, [(x, y_low + offset), (x, y_high)])


def supply_stubs(cell, mos, columns, rail_y):
    """Metal 2 from a source bus down to a tap rail at the given source columns."""
    for column in columns:
        wire(cell, "m2", [(column, mos.source_y), (column, rail_y)])
        via(cell, column, rail_y, "m1", "m2")


def isolated_follower(cell, dnw_x0, follower):
    """Follower in a p-well over deep n-well, ringed by a p-tap and an n-well guard."""
    dnw_y0, dnw_y1 = 10.6, 20.6
    ring_x0 = dnw_x0 + 1.03 + 0.4
    xmf = Mos(cell, ring_x0 + 0.34 + 0.6, 13.3, *follower)
    ring_x1 = xmf.x1 + 0.6 + 0.34
    dnw_x1 = ring_x1 + 0.4 + 1.03
    rect(cell, "dnwell", dnw_x0, dnw_y0, dnw_x1, dnw_y1)
    rect(cell, "nwell", dnw_x0 - 0.4, dnw_y0 - 0.4, dnw_x1 + 0.4, dnw_y0 + 1.03)
    rect(cell, "nwell", dnw_x0 - 0.4, dnw_y1 - 1.03, dnw_x1 + 0.4, dnw_y1 + 0.4)
    rect(cell, "nwell", dnw_x0 - 0.4, dnw_y0 - 0.4, dnw_x0 + 1.03, dnw_y1 + 0.4)
    rect(cell, "nwell", dnw_x1 - 1.03, dnw_y0 - 0.4, dnw_x1 + 0.4, dnw_y1 + 0.4)
    tap_ring(cell, "ptap", ring_x0, 12.03, ring_x1, 19.17)
    tap(cell, "ntap", dnw_x0 + 0.5, 20.0, dnw_x1 - 0.4, 20.34)
    return xmf, dnw_x0, ring_x0


def turn(cell):
    """Turn a finished cell a quarter turn counter-clockwise, lower left corner to the origin."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    polygons, labels = list(cell.polygons), list(cell.labels)
    cell.remove(*polygons, *labels)
    for polygon in polygons:
        points = [(snap(y1 - y), snap(x - x0)) for x, y in polygon.points]
        cell.add(gdstk.Polygon(points, layer=polygon.layer, datatype=polygon.datatype))
    for text in labels:
        x, y = text.origin
        cell.add(gdstk.Label(text.text, (snap(y1 - y), snap(x - x0)), layer=text.layer,
                             texttype=text.texttype))


def write(build, cell_name):
    """Write the library that build() returns to the path given, or to build/gds."""
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", cell_name + ".gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    print(f"write {output}")
    build().write_gds(output, timestamp=TIMESTAMP)
    return 0
