# gerstrip channel macro and three-channel array

import argparse
import os
import sys

import gdstk

from devices import GRID, PIN, TIMESTAMP, box, label, rect, snap, tap, via, wire

CELL = "gerstrip_channel"
ARRAY = "gerstrip_array3"
CHANNELS = 3

PITCH = 100.0
RAIL = 2.0  # half of each shared rail; two abutted channels make one 4 um rail
SLOT = 11.0  # left edge of every block
GAP = 6.0
BOTTOM = 8.0
TOP = 8.0
STUB = 0.8  # breakout of a pin beyond its block's edge
TRACK_WIDTH = 0.3

# blocks from the bond end up, instance names as in the schematic
BLOCKS = [
    ("xpre", "gerstrip_preamp"),
    ("xint1", "gerstrip_integrator1"),
    ("xbl", "gerstrip_baseline"),
    ("xint2", "gerstrip_integrator2"),
    ("xdisc", "gerstrip_discriminator"),
    ("xdac", "gerstrip_trimdac"),
    ("xbias", "gerstrip_bias"),
]

# left tracks, from the rail inward: the bias bus, a shield, then the CMOS lines of the top end
LEFT = {"vbl": 2.7, "vbn": 3.4, "vcas": 4.1, "vpi": 4.8, "vbp": 5.5, "shield": 6.2,
        "out": 6.9, "trim3": 7.6, "trim2": 8.3, "trim1": 9.0, "trim0": 9.7}

# right tracks, from the blocks outward; inj is in, so it sits between shields at the far side, where
# no other stub crosses it
RIGHT = {"low": 93.0, "shield_a": 93.75, "high": 94.5, "shield_b": 95.25, "inj": 96.0,
         "shield_c": 96.75}

# LEF names of the drawing layers
LEF_LAYERS = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}
PIN_LAYERS = {number: name for name, (number, _) in PIN.items()}


def pins(cell):
    """Ports of a drawn block: layer and pin box for each label on a pin layer."""
    shapes = {}
    for polygon in cell.polygons:
        if polygon.datatype == 16 and polygon.layer in PIN_LAYERS:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            shapes.setdefault(polygon.layer, []).append((x0, y0, x1, y1))
    found = {}
    for text in cell.labels:
        if text.texttype != 16 or text.layer not in PIN_LAYERS:
            continue
        x, y = text.origin
        boxes = [shape for shape in shapes.get(text.layer, [])
                 if shape[0] - GRID <= x <= shape[2] + GRID and shape[1] - GRID <= y <= shape[3] + GRID]
        if not boxes:
            raise ValueError(f"{cell.name}: label {text.text} has no pin shape under it")
        found.setdefault(text.text, []).append((PIN_LAYERS[text.layer], boxes[0]))
    return found


class Block:
    """A block placed in the column, with its pins in the macro's coordinates."""

    def __init__(self, name, gds, y):
        tops = gdstk.read_gds(gds).top_level()
        if len(tops) != 1:
            raise ValueError(f"{gds} holds {len(tops)} top cells, not one")
        source = tops[0]
        if source.references:
            raise ValueError(f"{gds}: the block is expected flat, with no subcells")
        (x0, y0), (x1, y1) = source.bounding_box()
        self.name, self.cell = name, source.copy(source.name)
        self.pins = pins(self.cell)
        self.cell.remove(*self.cell.labels)
        self.dx, self.dy = SLOT - x0, y - y0
        self.x0, self.y0 = SLOT, y
        self.x1, self.y1 = SLOT + x1 - x0, y + y1 - y0

    def reference(self):
        return gdstk.Reference(self.cell, (self.dx, self.dy))

    def pin(self, port, which=0):
        """Layer, centre and side of a port, or of its which-th pin where it has several."""
        layer, (x0, y0, x1, y1) = self.pins[port][which]
        x0, x1, y0, y1 = x0 + self.dx, x1 + self.dx, y0 + self.dy, y1 + self.dy
        sides = {"left": abs(x0 - self.x0), "right": abs(x1 - self.x1),
                 "bottom": abs(y0 - self.y0), "top": abs(y1 - self.y1)}
        side = min(sides, key=sides.get)
        if sides[side] > GRID:
            raise ValueError(f"{self.name}: pin {port} does not touch the block's edge")
        return layer, snap((x0 + x1) / 2), snap((y0 + y1) / 2), side

    def breakout(self, cell, port, layer=None, length=STUB, which=0):
        """Wire from a pin to just outside the block, with vias to layer there; returns that point."""
        pin_layer, x, y, side = self.pin(port, which)
        step = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}[side]
        edge = {"left": (self.x0, y), "right": (self.x1, y), "bottom": (x, self.y0),
                "top": (x, self.y1)}[side]
        end = (snap(edge[0] + step[0] * length), snap(edge[1] + step[1] * length))
        wire(cell, pin_layer, [(x, y), end], 0.5)
        layer = layer or pin_layer
        if layer != pin_layer:
            low, high = sorted((pin_layer, layer), key="li m1 m2 m3 m4".split().index)
            via(cell, end[0], end[1], low, high)
        return end


def track(cell, x, y0, y1):
    """Vertical metal 3 track of the side channels."""
    rect(cell, "m3", x - TRACK_WIDTH / 2, min(y0, y1) - TRACK_WIDTH / 2,
         x + TRACK_WIDTH / 2, max(y0, y1) + TRACK_WIDTH / 2)


def track_via(cell, x, y):
    """Via from metal 2 to a track, its metal 3 pad no wider than the enclosure needs.

    The tracks are 0.7 um apart, and two full 0.5 um pads on neighbouring tracks at pins 0.7 um
    apart would sit 0.28 um apart corner to corner.
    """
    box(cell, "via2", x, y, 0.2, 0.2)
    box(cell, "m2", x, y, 0.37, 0.37)
    box(cell, "m3", x, y, 0.33, 0.5)


def to_track(cell, block, port, x):
    """Metal 2 from a side pin straight across to a track, with its via; returns the track point."""
    start = block.breakout(cell, port, "m2")
    wire(cell, "m2", [start, (x, start[1])], 0.5)
    track_via(cell, x, start[1])
    return x, start[1]


def jog(cell, start, end, layer="m3", turn=None):
    """Manhattan wire between two points in a gap: up, across at turn, up again."""
    turn = snap((start[1] + end[1]) / 2) if turn is None else turn
    wire(cell, layer, [start, (start[0], turn), (end[0], turn), end])


def join(cell, block, first, second):
    """Join two pins on one edge with one metal 3 plate just outside it; returns the first's end."""
    ends = [block.breakout(cell, port, "m3") for port in (first, second)]
    xs, ys = [x for x, _ in ends], [y for _, y in ends]
    inside = block.y1 if ys[0] > block.y1 else block.y0
    rect(cell, "m3", min(xs) - 0.25, min(ys + [inside]) - 0.25 * (ys[0] < inside),
         max(xs) + 0.25, max(ys + [inside]) + 0.25 * (ys[0] > inside))
    return ends[0]


def rails(cell, length):
    """Supply rails on both long edges, each half of the rail that a neighbour shares.

    vss is a substrate tap row with metal 1 and 2 over it, and vdd is metal 3 and 4 stacked above it,
    so the rails also decouple the supply along the column.
    """
    for x0, x1 in ((0.0, RAIL), (PITCH - RAIL, PITCH)):
        tap(cell, "ptap", x0 + 0.6, 0.6, x1 - 0.6, length - 0.6)
        for layer in ("m1", "m2", "m3", "m4"):
            rect(cell, layer, x0, 0.0, x1, length)
        x = (x0 + x1) / 2
        for y in [1.5 + index * 5.0 for index in range(int((length - 3.0) // 5.0) + 1)]:
            via(cell, x, y, "m1", "m2")
            via(cell, x, y, "m3", "m4")


def supply(cell, block):
    """Tie every vss and vdd pin of a block to the rail on its side, vss on metal 2 and vdd on metal 4.

    A block with supply pins on both edges ties the two rails together along the column.
    """
    for which in range(len(block.pins["vss"])):
        layer, x, y, side = block.pin("vss", which)
        end = block.breakout(cell, "vss", "m2", which=which)
        rail_x = RAIL - 0.2 if side == "left" else PITCH - RAIL + 0.2
        wire(cell, "m2", [(rail_x, y), end])
        for track_x in ([LEFT["shield"]] if side == "left" else
                        [RIGHT[name] for name in ("shield_a", "shield_b", "shield_c")]):
            via(cell, track_x, y, "m2", "m3")

    for which in range(len(block.pins["vdd"])):
        layer, x, y, side = block.pin("vdd", which)
        block.breakout(cell, "vdd", "m2", length=0.35, which=which)
        stack_x = snap(block.x0 - 0.35) if side == "left" else snap(block.x1 + 0.35)
        via(cell, stack_x, y, "m2", "m4")
        rail_x = RAIL - 0.2 if side == "left" else PITCH - RAIL + 0.2
        wire(cell, "m4", [(rail_x, y), (stack_x, y)])


def bias_bus(cell, blocks):
    """The bias lines from the bias cell down the left channel to every block that takes them."""
    takers = {"vbp": ["xpre", "xint1", "xbl", "xint2", "xdisc"], "vpi": ["xpre", "xint1", "xint2"],
              "vcas": ["xpre", "xint1", "xint2"], "vbn": ["xpre", "xint1", "xbl", "xint2"],
              "vbl": ["xbl"]}
    for net, names in takers.items():
        points = [to_track(cell, blocks[name], net, LEFT[net]) for name in names + ["xbias"]]
        ys = [y for _, y in points]
        track(cell, LEFT[net], min(ys), max(ys))


def top_lines(cell, blocks, length):
    """out and the trim lines up the left channel to the macro's top end."""
    points = {"out": to_track(cell, blocks["xdisc"], "out", LEFT["out"])}
    for bit in range(4):
        points[f"trim{bit}"] = to_track(cell, blocks["xdac"], f"trim{bit}", LEFT[f"trim{bit}"])
    for net, (x, y) in points.items():
        rect(cell, "m3", x - TRACK_WIDTH / 2, y - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2, length)
    return {net: (x, length, "m3", TRACK_WIDTH / 2) for net, (x, _) in points.items()}


def shield(cell, blocks, length):
    """Grounded metal 3 between the bias bus and the CMOS lines, and around inj on the right."""
    strap_ys = []
    for block in blocks.values():
        layer, x, y, side = block.pin("vss")
        strap_ys.append(y)
    track(cell, LEFT["shield"], min(strap_ys), length - 1.0)
    for name in ("shield_a", "shield_b", "shield_c"):
        track(cell, RIGHT[name], BOTTOM - 2.0, length - 1.0)
    for y in (BOTTOM - 2.0, length - 1.0):
        wire(cell, "m2", [(RIGHT["shield_a"], y), (PITCH - RAIL + 0.2, y)])
        for name in ("shield_a", "shield_b", "shield_c"):
            via(cell, RIGHT[name], y, "m2", "m3")


def build_channel():
    library = gdstk.Library()
    cell = library.new_cell(CELL)

    # stack the blocks from the bond end up
    blocks, y = {}, BOTTOM
    for name, block_cell in BLOCKS:
        block = Block(name, os.path.join(GDS_DIR, block_cell + ".gds"), y)
        blocks[name] = block
        library.add(block.cell)
        cell.add(block.reference())
        y = block.y1 + GAP
    length = snap(y - GAP + TOP)

    # draw rails, shields and supply straps
    rails(cell, length)
    for block in blocks.values():
        supply(cell, block)
    shield(cell, blocks, length)

    # run the bias bus and the top end's CMOS lines
    bias_bus(cell, blocks)
    ends = top_lines(cell, blocks, length)

    # join pre, hold and vbnt across their gaps
    pre = blocks["xpre"]
    out = join(cell, pre, "out", "fb")
    jog(cell, out, blocks["xint1"].breakout(cell, "in", "m3"))
    jog(cell, blocks["xint1"].breakout(cell, "hold", "m3"), blocks["xbl"].breakout(cell, "hold", "m3"))
    jog(cell, blocks["xdac"].breakout(cell, "vbn", "m3"), blocks["xbias"].breakout(cell, "vbnt", "m3"))

    # run sh1 up the right channel from integrator1 to integrator2
    first, second = blocks["xint1"], blocks["xint2"]
    start = to_track(cell, first, "out", RIGHT["high"])
    first.breakout(cell, "fb", "m2")
    end = to_track(cell, second, "in", RIGHT["high"])
    track(cell, RIGHT["high"], start[1], end[1])

    # join sh2 to the discriminator above and down the right channel to the holder
    out = join(cell, second, "out", "fb")
    turn = snap((second.y1 + blocks["xdisc"].y0) / 2)
    jog(cell, out, blocks["xdisc"].breakout(cell, "in", "m3"), turn=turn)
    wire(cell, "m3", [(out[0], turn), (RIGHT["low"], turn)])
    sense = to_track(cell, blocks["xbl"], "sense", RIGHT["low"])
    track(cell, RIGHT["low"], sense[1], turn)

    # run ith and vth down the right channel from the bias cell
    ith = [to_track(cell, blocks[name], "ith", RIGHT["low"]) for name in ("xdisc", "xdac", "xbias")]
    track(cell, RIGHT["low"], min(y for _, y in ith), max(y for _, y in ith))
    vth = [to_track(cell, blocks[name], "vth", RIGHT["high"]) for name in ("xdisc", "xbias")]
    track(cell, RIGHT["high"], min(y for _, y in vth), max(y for _, y in vth))

    # bring inj down the right channel to in at the bond end
    inj = to_track(cell, blocks["xbias"], "inj", RIGHT["inj"])
    layer, in_x, in_y, side = pre.pin("in")
    feed_y = snap(BOTTOM / 2)
    track(cell, RIGHT["inj"], feed_y, inj[1])
    via(cell, RIGHT["inj"], feed_y, "m2", "m3")
    wire(cell, "m2", [(RIGHT["inj"], feed_y), (in_x, feed_y)])
    via(cell, in_x, feed_y, "m2", "m3")
    rect(cell, "m3", in_x - 0.25, 0.0, in_x + 0.25, in_y + 0.25)

    # bring the bias inputs up to the top end
    for port in ("iref", "ithr", "cal"):
        layer, x, y, side = blocks["xbias"].pin(port)
        rect(cell, layer, x - 0.25, y - 0.25, x + 0.25, length)
        ends[port] = (x, length, layer, 0.25)

    ports = {"in": (in_x, 0.0, "m3", 0.25), **ends}
    return library, cell, blocks, length, ports


def pin_box(x, y, length, half):
    """Pin box of a macro port at the top or bottom edge, as wide as its wire."""
    y0 = 0.0 if y < length / 2 else length - 0.5
    return x - half, y0, x + half, y0 + 0.5


def add_ports(cell, ports, length):
    for net, (x, y, layer, half) in ports.items():
        x0, y0, x1, y1 = pin_box(x, y, length, half)
        label(cell, layer, x, (y0 + y1) / 2, net, 2 * half)
    label(cell, "m2", RAIL / 2, length / 2, "vss", 1.0)
    label(cell, "m4", RAIL / 2, length / 2 + 2.0, "vdd", 1.0)


def lef_rect(box):
    return "RECT " + " ".join(f"{value:.3f}" for value in box) + " ;"


def write_lef(path, length, ports):
    """LEF abstract of the macro: size, signal pins at its ends, rails and a full obstruction."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {CELL}", "  CLASS BLOCK ;", f"  FOREIGN {CELL} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {PITCH:.3f} BY {length:.3f} ;", "  SYMMETRY X Y ;"]
    for net, (x, y, layer, half) in sorted(ports.items()):
        direction = "OUTPUT" if net == "out" else "INPUT"
        use = "SIGNAL" if net == "out" or net.startswith("trim") else "ANALOG"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LEF_LAYERS[layer]} ;", f"        {lef_rect(pin_box(x, y, length, half))}",
                  "    END", f"  END {net}"]
    edges = [(0.0, 0.0, RAIL, length), (PITCH - RAIL, 0.0, PITCH, length)]
    for net, use, layers in (("vdd", "POWER", ("met3", "met4")), ("vss", "GROUND", ("met1", "met2"))):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for layer in layers:
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {lef_rect(edge)}" for edge in edges]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for layer in LEF_LAYERS.values():
        lines += [f"    LAYER {layer} ;", f"      {lef_rect((0.0, 0.0, PITCH, length))}"]
    lines += ["  END", f"END {CELL}", "", "END LIBRARY", ""]
    with open(path, "w") as lef:
        lef.write("\n".join(lines))


def build_array(channel, length, ports):
    """Three channels abutted, the middle one mirrored so that each pair shares its rails."""
    library = gdstk.Library()
    inner = channel.copy(CELL)
    inner.remove(*inner.labels)
    for dependency in channel.dependencies(True):
        library.add(dependency)
    library.add(inner)
    array = library.new_cell(ARRAY)
    for index in range(CHANNELS):
        mirrored = index % 2 == 1
        origin = ((index + 1) * PITCH, 0.0) if mirrored else (index * PITCH, 0.0)
        array.add(gdstk.Reference(inner, origin, rotation=3.141592653589793 if mirrored else 0,
                                  x_reflection=mirrored))
        for net, (x, y, layer, half) in ports.items():
            x = origin[0] - x if mirrored else origin[0] + x
            x0, y0, x1, y1 = pin_box(x, y, length, half)
            label(array, layer, x, (y0 + y1) / 2, f"{net}_{index}", 2 * half)
    label(array, "m2", RAIL / 2, length / 2, "vss", 1.0)
    label(array, "m4", RAIL / 2, length / 2 + 2.0, "vdd", 1.0)
    return library


GDS_DIR = os.path.join("build", "gds")


def main():
    global GDS_DIR
    parser = argparse.ArgumentParser(description="Assemble the channel macro and the three-channel array")
    parser.add_argument("--gds", default=GDS_DIR, help="folder of the blocks' GDS and of the output")
    parser.add_argument("--lef", default=os.path.join("build", "lef"), help="folder of the LEF")
    arguments = parser.parse_args()
    GDS_DIR = arguments.gds

    # assemble the macro
    library, cell, blocks, length, ports = build_channel()
    add_ports(cell, ports, length)
    print(f"{CELL}: {PITCH:.1f} x {length:.1f} um, {PITCH * length:.0f} um2")
    for name, block in blocks.items():
        print(f"  {name} at y {block.y0:.2f} to {block.y1:.2f}, "
              f"{block.x1 - block.x0:.2f} x {block.y1 - block.y0:.2f} um")

    # write the macro, its LEF and the array
    os.makedirs(arguments.gds, exist_ok=True)
    os.makedirs(arguments.lef, exist_ok=True)
    for name, written in ((CELL, library), (ARRAY, build_array(cell, length, ports))):
        path = os.path.join(arguments.gds, name + ".gds")
        print(f"write {path}")
        written.write_gds(path, timestamp=TIMESTAMP)
    path = os.path.join(arguments.lef, CELL + ".lef")
    print(f"write {path}")
    write_lef(path, length, ports)
    return 0


if __name__ == "__main__":
    sys.exit(main())
