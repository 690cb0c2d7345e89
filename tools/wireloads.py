# Wire loads of the channel's nets between blocks

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gerstrip.coupling import capacitors  # noqa: E402
from gerstrip.noiseshare import parse_netlist, split_instance  # noqa: E402

CHANNEL = "gerstrip_channel"
SUPPLIES = ("vdd", "vss")


def net_capacitance(pairs):
    """Total capacitance on each net, in fF, from the capacitance between pairs of nets."""
    totals = {}
    for nets, value in pairs.items():
        for net in nets:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def wire_loads(macro_text, block_texts, schematic_text):
    """Capacitance that the macro's wiring adds to each net between blocks."""
    _, schematic = parse_netlist(schematic_text)
    if CHANNEL not in schematic:
        raise ValueError(f"the schematic holds no subcircuit {CHANNEL}")
    in_macro = net_capacitance(capacitors(macro_text, CHANNEL))
    in_blocks = {}
    for words in schematic[CHANNEL][1]:
        cell, nets = split_instance(words)
        totals = net_capacitance(capacitors(block_texts[cell], cell))
        ports = parse_netlist(block_texts[cell])[1][cell][0]
        for port, net in zip(ports, nets):
            in_blocks[net] = in_blocks.get(net, 0.0) + totals.get(port, 0.0)
    shared = {net for words in schematic[CHANNEL][1] for net in split_instance(words)[1]}
    return {net: in_macro.get(net, 0.0) - in_blocks.get(net, 0.0) for net in sorted(shared)}


def main():
    parser = argparse.ArgumentParser(description="Wire loads of the channel's nets between blocks, "
                                                 "from the macro's and the blocks' extracted netlists")
    parser.add_argument("netlists", help="folder of extracted netlists, CELL.spice each")
    parser.add_argument("--cells", default="cells", help="folder of the schematics")
    arguments = parser.parse_args()

    folder = Path(arguments.netlists)
    schematic = (Path(arguments.cells) / f"{CHANNEL}.spice").read_text()
    _, parsed = parse_netlist(schematic)
    cells = {split_instance(words)[0] for words in parsed[CHANNEL][1]}
    print(f"# reading {CHANNEL} and {len(cells)} blocks from {folder}")
    blocks = {cell: (folder / f"{cell}.spice").read_text() for cell in cells}
    loads = wire_loads((folder / f"{CHANNEL}.spice").read_text(), blocks, schematic)
    for net, value in loads.items():
        if net in SUPPLIES:
            continue
        print(f"Cw_{net} {net} vss {value:.1f}f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
