"""Coupling capacitance between channels of an extracted array"""

import os
import re
import sys
from pathlib import Path

from gerstrip.noiseshare import parse_netlist

ARRAY = "gerstrip_array3"
CHANNELS = 3
PITCH_UM = 100.0
RESOLUTION_FF = 0.01
SUPPLIES = {"vdd", "vss", "0"}
VICTIMS = ("in", "sh1", "sh2")
CMOS_PORTS = ("out", "trim3", "trim2", "trim1", "trim0")
CMOS_INNER = ("xdisc_buffer",)
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)


class CouplingError(ValueError):
    pass


def farads(text):
    match = NUMBER.match(text)
    if match is None:
        raise CouplingError(f"not a capacitance: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    scale = 1.0
    if suffix:
        if suffix.startswith("meg"):
            scale = 1e6
        elif suffix[0] in UNITS:
            scale = UNITS[suffix[0]]
        else:
            raise CouplingError(f"unknown unit in {text!r}")
    return value * scale


def capacitors(text, cell=ARRAY):
    """Capacitance between each pair of nets of the cell, in fF, summed over its C elements."""
    _, subcircuits = parse_netlist(text)
    if cell not in subcircuits:
        raise CouplingError(f"no subcircuit {cell} in the netlist")
    pairs = {}
    for words in subcircuits[cell][1]:
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CouplingError(f"short capacitor line: {' '.join(words)}")
        first, second = words[1].lower(), words[2].lower()
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads(words[3]) * 1e15
    return pairs


def channel_of(net):
    """Channel index of a net of the array: a port such as in_1, an inner net such as xc1_sh2, or an
    unnamed net such as net_176_3_395_02, which the extraction names by its position (x 176.3 um)."""
    match = re.match(r"^xc(\d+)_", net)
    if match:
        return int(match.group(1))
    match = re.match(r"^net_(\d+)_(\d+)_\d+_\d+$", net)
    if match:
        return int(float(f"{match.group(1)}.{match.group(2)}") // PITCH_UM)
    match = re.match(r"^[a-z0-9]+_(\d+)$", net)
    if match:
        return int(match.group(1))
    return None


def local_name(net):
    """A net's name inside its channel: in for in_1, sh2 for xc1_sh2; an unnamed net keeps its name."""
    if net.startswith("net_"):
        return net
    match = re.match(r"^xc\d+_(.+)$", net)
    if match:
        return match.group(1)
    return net.rsplit("_", 1)[0]


def is_victim(net):
    return channel_of(net) is not None and local_name(net) in VICTIMS


def is_cmos(net):
    return channel_of(net) is not None and local_name(net) in CMOS_PORTS + CMOS_INNER


def largest(pairs, accept):
    """Largest coupling over the pairs that accept(aggressor, victim) takes, with its nets."""
    best = (0.0, None, None)
    for (first, second), value in pairs.items():
        for aggressor, victim in ((first, second), (second, first)):
            if is_victim(victim) and accept(aggressor, victim) and value > best[0]:
                best = (value, aggressor, victim)
    return best


def cmos_to_victim(aggressor, victim):
    return is_cmos(aggressor)


def analog_to_neighbour(aggressor, victim):
    if aggressor in SUPPLIES or is_cmos(aggressor):
        return False
    channel = channel_of(aggressor)
    return channel is not None and channel != channel_of(victim)


def smallest_coupling(pairs):
    """Least nonzero coupling between two signal nets that the extraction wrote."""
    values = [value for (first, second), value in pairs.items()
              if value > 0 and first not in SUPPLIES and second not in SUPPLIES]
    if not values:
        raise CouplingError("the netlist holds no coupling between signal nets")
    return min(values)


def measure(text):
    pairs = capacitors(text)
    resolution = smallest_coupling(pairs)
    if resolution > RESOLUTION_FF:
        raise CouplingError(f"the least coupling written is {resolution:.4g} fF, so the extraction cannot "
                            f"resolve {RESOLUTION_FF} fF")
    return {"cmos": largest(pairs, cmos_to_victim), "analog": largest(pairs, analog_to_neighbour),
            "resolution": resolution}


def main():
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        print(f"# coupling in {ARRAY}, {CHANNELS} channels", flush=True)
        result = measure(text)
    except (KeyError, OSError, CouplingError) as error:
        print(f"coupling: error: {error}", file=sys.stderr)
        return 1

    print(f"# least coupling written {result['resolution']:.6f} fF")
    for name in ("cmos", "analog"):
        value, aggressor, victim = result[name]
        nets = f"{aggressor} to {victim}" if aggressor else "no coupling"
        print(f"# largest {name} coupling {value:.6f} fF, {nets}")
        print(f"coupling_{name}_ff = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
