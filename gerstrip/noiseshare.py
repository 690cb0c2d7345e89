# Output noise shares of a .noise run

import argparse
import math
import os
import re
import sys
from pathlib import Path

TOTAL = "onoise_total"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
DEVICE_ENTRY = re.compile(r"^onoise_total\.[a-z]\.")
PARTIAL_SOURCES = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
RESISTOR_SOURCES = ("_thermal", "_1overf")
KIT_ELEMENT = re.compile(r"^(msky130_fd_pr__\w+|rbody|rhead)$")
SUM_TOLERANCE = 0.01
DEFAULT_COUNT = 5
KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
KIT_RESISTOR = re.compile(r"^(sky130_fd_pr__res_\w+?)(_\d+p\d+)?$")
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


class NoiseShareError(ValueError):
    pass


def parse_printed(text):
    """Values of a printed noise summary plot ("name = value" lines), by name."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match is None:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise NoiseShareError(f"not a number for {name}: {number!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseShareError(f"{name} is not a finite rms value: {number}")
        values[name.lower()] = value
    return values


def element_entries(values):
    """Each noisy element's total output noise, without its partial sources."""
    entries = {}
    for name, value in values.items():
        if DEVICE_ENTRY.match(name):
            path = name[len(TOTAL) + 3:]
            if path.rsplit(".", 1)[-1] in PARTIAL_SOURCES:
                continue
        elif name.startswith(TOTAL + "_r"):
            path = name[len(TOTAL) + 1:]
            if path.endswith(RESISTOR_SOURCES):
                continue
            path = path[2:] if path.startswith("r.") else path
        else:
            continue
        entries[path] = value
    return entries


def device_of(path):
    """The kit device that an element belongs to: the element's own path unless it is a kit primitive's inside."""
    parent, _, leaf = path.rpartition(".")
    return parent if parent and KIT_ELEMENT.match(leaf) else path


def shares(values):
    """Share of the output noise power for each device, largest first, and the total rms noise."""
    if TOTAL not in values:
        raise NoiseShareError(f"no {TOTAL} in the noise summary")
    total = values[TOTAL]
    if not total > 0:
        raise NoiseShareError(f"{TOTAL} is not positive")
    power = {}
    for path, value in element_entries(values).items():
        device = device_of(path)
        power[device] = power.get(device, 0.0) + value * value
    if not power:
        raise NoiseShareError("no device entries in the noise summary")
    covered = sum(power.values()) / (total * total)
    if abs(covered - 1) > SUM_TOLERANCE:
        raise NoiseShareError(f"device entries add up to {covered * 100:.2f} % of the total noise power, "
                              "so the summary is incomplete or garbled")
    ranked = sorted(power.items(), key=lambda item: (-item[1], item[0]))
    return [(device, 100 * device_power / (total * total)) for device, device_power in ranked], total


def spice_lines(text):
    """Logical lines of a SPICE text, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Top-level elements and subcircuits (ports, elements) by lower-case name; elements are word lists."""
    top, subcircuits, current = [], {}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = []
            subcircuits[words[1].lower()] = ([word.lower() for word in words[2:] if "=" not in word], current)
        elif keyword == ".ends":
            current = None
        elif not keyword.startswith("."):
            (top if current is None else current).append(words)
    return top, subcircuits


def read_deck(path):
    """A deck's text with the includes that lie in its own folder, such as the run's cells.spice."""
    path = Path(path)
    text = path.read_text()
    parts = [text]
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            included = (path.parent / match.group(1)).resolve()
            if included.parent == path.parent.resolve() and included.is_file():
                parts.append(included.read_text())
    return "\n".join(parts)


def split_instance(words):
    """Subcircuit or model name of an X line and its terminal nets, in lower case."""
    index = max(position for position, word in enumerate(words) if "=" not in word)
    return words[index].lower(), [word.lower() for word in words[1:index]]


def model_of(words):
    return split_instance(words)[0]


def flatten(name, subcircuits, prefix="", nets=None):
    """Kit devices of a subcircuit as (name, model, nets), nested own subcircuits flattened.

    Inner nets of a nested instance are named instance_net, as the extraction names them.
    """
    nets = nets or {}
    devices = []
    for words in subcircuits[name][1]:
        if not words[0].lower().startswith("x"):
            continue
        model, terminals = split_instance(words)
        mapped = [nets.get(net, prefix + net) for net in terminals]
        if model in subcircuits:
            inner_nets = dict(zip(subcircuits[model][0], mapped))
            inner = flatten(model, subcircuits, f"{prefix}{words[0].lower()}_", inner_nets)
            devices += [(f"{words[0]}.{device}", kind, connected) for device, kind, connected in inner]
        else:
            devices.append((words[0], model, mapped))
    return devices


def device_key(model, nets):
    """Key that a kit device and its drawn fingers or segments share: model and terminal nets."""
    match = KIT_RESISTOR.match(model)
    if KIT_MOS.match(model):
        drain, gate, source, bulk = nets[:4]
        return model, gate, frozenset((drain, source)), bulk
    if match:
        return match.group(1), frozenset(nets[:2])
    return None


def block_names(simulated, schematic):
    """Schematic device names for each device of a simulated block, by name.

    A drawn block is simulated from its extracted netlist, whose fingers and segments are grouped back
    to the schematic's devices by the nets they connect. Resistor segments in series are joined through
    their inner nets, which the schematic does not have. Devices of the schematic that share every net
    are named together.
    """
    schematic_nets = {net for _, _, nets in schematic for net in nets}
    by_key = {}
    for name, model, nets in schematic:
        key = device_key(model, nets)
        if key is not None:
            by_key.setdefault(key, []).append(name)

    # join resistor segments through nets that the schematic does not have
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    resistors = [(name, model, nets) for name, model, nets in simulated if KIT_RESISTOR.match(model)]
    for _, _, nets in resistors:
        for net in nets[:2]:
            if net not in schematic_nets:
                parent.setdefault(net, net)
    for _, _, nets in resistors:
        inner = [net for net in nets[:2] if net not in schematic_nets]
        for net in inner[1:]:
            parent[root(net)] = root(inner[0])
    chains = {}
    for name, model, nets in resistors:
        inner = [net for net in nets[:2] if net not in schematic_nets]
        if inner:
            chains.setdefault((KIT_RESISTOR.match(model).group(1), root(inner[0])), []).append((name, nets))

    # name shorted dummies, whose terminals all sit on one net, together
    names = {name.lower(): "dummies" for name, model, nets in simulated
             if device_key(model, nets) is not None
             and len(set(nets[:4 if KIT_MOS.match(model) else 2])) == 1}
    for (family, _), members in chains.items():
        ends = {net for _, nets in members for net in nets[:2] if net in schematic_nets}
        found = by_key.get((family, frozenset(ends)))
        for name, _ in members:
            names.setdefault(name.lower(), "+".join(found) if found else f"{name} (unmatched)")
    for name, model, nets in simulated:
        if name.lower() in names:
            continue
        key = device_key(model, nets)
        found = by_key.get(key) if key is not None else None
        names[name.lower()] = "+".join(found) if found else f"{name} (unmatched)"
    return names


class DeviceNamer:
    """Names of noisy elements under the schematic devices of cells/."""

    def __init__(self, netlist_text, cells_dir):
        self.top, self.subcircuits = parse_netlist(netlist_text)
        self.cells_dir = Path(cells_dir)
        self.names = {}

    def is_block(self, cell):
        """A leaf block: a cell of cells/ that holds kit devices of its own."""
        if cell not in self.subcircuits or not (self.cells_dir / f"{cell}.spice").is_file():
            return False
        return any(words[0].lower().startswith("x") and model_of(words) not in self.subcircuits
                   for words in self.subcircuits[cell][1])

    def block_names(self, cell):
        if cell not in self.names:
            path = self.cells_dir / f"{cell}.spice"
            _, schematic_subcircuits = parse_netlist(path.read_text())
            if cell not in schematic_subcircuits:
                raise NoiseShareError(f"{path} has no subcircuit {cell}")
            schematic = flatten(cell, schematic_subcircuits)
            simulated = flatten(cell, self.subcircuits)
            by_name = {name.lower(): name for name, _, _ in schematic}
            if all(name.lower() in by_name for name, _, _ in simulated):
                self.names[cell] = by_name
            else:
                self.names[cell] = block_names(simulated, schematic)
        return self.names[cell]

    def name(self, path):
        """The schematic name of the element at path: its instance path and device name."""
        parts = path.split(".")
        elements = self.top
        for index, part in enumerate(parts):
            found = next((words for words in elements if words[0].lower() == part.lower()), None)
            if found is None:
                return path
            model = model_of(found)
            if self.is_block(model):
                device = self.leaf(model, parts[index + 1:])
                if device is None:
                    return path
                return ".".join(parts[:index + 1] + [self.block_names(model).get(device.lower(), device)])
            if model not in self.subcircuits:
                return path
            elements = self.subcircuits[model][1]
        return path

    def leaf(self, cell, parts):
        """Device inside a block named by the rest of a path, through nested own subcircuits."""
        elements, names = self.subcircuits[cell][1], []
        for part in parts:
            found = next((words for words in elements if words[0].lower() == part.lower()), None)
            if found is None:
                return None
            names.append(found[0])
            model = model_of(found)
            if model not in self.subcircuits:
                return ".".join(names)
            elements = self.subcircuits[model][1]
        return None


def grouped(ranked, namer):
    """Shares summed by schematic device, largest first."""
    totals = {}
    for device, percent in ranked:
        name = namer.name(device)
        totals[name] = totals.get(name, 0.0) + percent
    return sorted(totals.items(), key=lambda item: (-item[1], item[0]))


def report(ranked, count=DEFAULT_COUNT):
    return "\n".join(f"# noise share {device} {percent:.2f} %" for device, percent in ranked[:count])


def default_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseShareError(f"no {name} given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gerstrip.noiseshare",
        description="Largest shares of the output noise power from a printed .noise summary plot.")
    parser.add_argument("file", nargs="?", help="printed noise2 plot (default $SIGNOFF_DIR/noise_summary.txt)")
    parser.add_argument("--deck", help="simulated deck, read with its includes (default $SIGNOFF_DIR/run.sp)")
    parser.add_argument("--cells", default="cells", help="folder of the block schematics")
    parser.add_argument("--count", type=int, default=DEFAULT_COUNT, help="devices to list")
    arguments = parser.parse_args(argv)

    try:
        path = arguments.file or default_path("noise_summary.txt")
        with open(path) as summary:
            ranked, _ = shares(parse_printed(summary.read()))
        namer = DeviceNamer(read_deck(arguments.deck or default_path("run.sp")), arguments.cells)
        ranked = grouped(ranked, namer)
    except (OSError, NoiseShareError) as error:
        print(f"noiseshare: error: {error}", file=sys.stderr)
        return 1

    print(report(ranked, arguments.count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
