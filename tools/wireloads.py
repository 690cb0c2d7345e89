# Wire loads of the channel's nets between blocks

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gerstrip.coupling import farads  # noqa: E402
from gerstrip.noiseshare import parse_netlist, split_instance  # noqa: E402

CHANNEL = "gerstrip_channel"
SUPPLIES = ("vdd", "vss")


def net_capacitance(elements):
    """Total capacitance on each net of a subcircuit, in fF, couplings counted on both nets."""
    totals = {}
    for words in elements:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"short capacitor line: {' '.join(words)}")
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            continue
        value = farads(words[3]) * 1e15
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def wire_loads(macro_text, block_texts, schematic_text):
    """Capacitance that the macro's wiring adds to each net between blocks."""
    _, macro = parse_netlist(macro_text)
    _, schematic = parse_netlist(schematic_text)
    for name, parsed in (("extracted macro", macro), ("schematic", schematic)):
        if CHANNEL not in parsed:
            raise ValueError(f"the {name} holds no subcircuit {CHANNEL}")
    in_macro = net_capacitance(macro[CHANNEL][1])
    in_blocks = {}
    for words in schematic[CHANNEL][1]:
        cell, nets = split_instance(words)
        _, block = parse_netlist(block_texts[cell])
        if cell not in block:
            raise ValueError(f"the extracted netlist of {cell} holds no subcircuit {cell}")
        ports = block[cell][0]
        totals = net_capacitance(block[cell][1])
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
