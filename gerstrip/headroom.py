"""DC headroom of loads, tails and sinks"""

import os
import re
import sys
from pathlib import Path

from gerstrip.ngspice import SimulationError, run, signoff_netlist

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")

# Devices by block instance in the channel and device name in the block's schematic. A drawn block's
# extracted netlist numbers its devices afresh, so each is found again by its model and its nets.
DEVICES = [
    ("xpre", "gerstrip_preamp", ["XM1", "XMC", "XML", "XMI", "XMS"]),
    ("xint1", "gerstrip_integrator1", ["XM1", "XMC", "XML", "XMI", "XMS"]),
    ("xint2", "gerstrip_integrator2", ["XM1", "XMC", "XML", "XMI", "XMS"]),
    ("xdisc", "gerstrip_discriminator", ["XMtail1", "XMtail2"]),
    ("xbias", "gerstrip_bias", ["XN1", "XN2", "XN7", "XN8", "XN11", "XP3", "XP5", "XP6", "XPV", "XPF", "XMS"]),
    ("xdac", "gerstrip_trimdac", ["XMfixcopy"]),
    ("xdac.xunit14", "gerstrip_trimdac_unit", ["XMsink", "XMcascode"]),
    ("xdac.xfixed7", "gerstrip_trimdac_unit", ["XMsink", "XMcascode"]),
    ("xbl", "gerstrip_baseline", ["XMN", "XMP", "XNR"]),
]

# Ithr for the nominal threshold at code 8, and for 4 fC, where the sense diode's overdrive leaves the DAC the least room
CASES = (("ithr_nominal", "2.75u"), ("ithr_4fc", "10.6u"))

BENCH = """
.include {root}/cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Ithr vdd ithr {ithr}

* trim code 15 draws the most current through the threshold sinks
Vhigh high 0 {{vdd}}
Rt3 high t3 1k
Rt2 high t2 1k
Rt1 high t1 1k
Rt0 high t0 1k
Rcal cal 0 50
Cdet in 0 18p

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f
"""


class HeadroomError(RuntimeError):
    pass


def subcircuits(text):
    """Instance lines of every subcircuit, by subcircuit name."""
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            blocks[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            blocks[current].append(words)
    return blocks


def mos_instances(lines):
    """Name, drain, gate, source and model of each kit MOS among instance lines."""
    found = {}
    for words in lines:
        model = next((word for word in words[1:] if KIT_MOS.match(word)), None)
        if model is None or words.index(model) != 5:
            continue
        found[words[0].lower()] = (words[1], words[2], words[3], model)
    return found


def subcircuit_ports(text):
    """Port names of every subcircuit, by subcircuit name."""
    return {words[1]: words[2:] for words in map(str.split, text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def bind(devices, known, candidates, used=()):
    """Simulated devices for each (name, nets) in devices, with one simulated net for each of its nets.

    Nets not in known are the unit's inner nets, and each takes a net of its own.
    """
    if not devices:
        return {}
    (name, (drain, gate, source, model)), rest = devices[0], devices[1:]
    for instance, (d, g, s, m) in sorted(candidates.items()):
        if m != model or instance in used:
            continue
        for simulated_drain, simulated_source in ((d, s), (s, d)):
            trial = dict(known)
            pairs = ((drain, simulated_drain), (gate, g), (source, simulated_source))
            fresh = {local for local, _ in pairs if local not in trial}
            if not all(trial.setdefault(local, net) == net for local, net in pairs):
                continue
            taken = [net for local, net in trial.items() if local not in fresh]
            if any(trial[local] in taken for local in fresh) or len({trial[local] for local in fresh}) < len(fresh):
                continue
            found = bind(rest, trial, candidates, used + (instance,))
            if found is not None:
                return {name: instance, **found}
    return None


def flattened(path, cell, schematic_text, simulated):
    """Devices of a unit instance that a drawn parent's extraction flattened, by unit device name.

    The unit's ports take the parent's nets from the instance line, and its inner nets whatever
    nets of the flat netlist make every one of its devices fit.
    """
    parent_path, instance = path.rsplit(".", 1)
    blocks, ports = subcircuits(schematic_text), subcircuit_ports(schematic_text)
    for parent, lines in blocks.items():
        line = next((words for words in lines if words[0].lower() == instance and words[-1] == cell), None)
        if line is None:
            continue
        if parent not in simulated:
            raise HeadroomError(f"{parent} is not in the simulated netlist")
        known = dict(zip(ports[cell], line[1:-1]))
        devices = sorted(mos_instances(blocks[cell]).items())
        found = bind(devices, known, mos_instances(simulated[parent]))
        if found is None:
            raise HeadroomError(f"no devices of the flat {parent} fit {instance} of {cell}")
        models = {name: nets[3] for name, nets in devices}
        return parent_path, {name: (found[name], models[name]) for name in found}
    raise HeadroomError(f"no instance {instance} of {cell} in the schematic")


def locate(name, schematic, simulated):
    """Instance of the simulated block that stands for the schematic device."""
    key = name.lower()
    if key not in schematic:
        raise HeadroomError(f"{name} is not a MOS of the schematic")
    if key in simulated:
        return key, simulated[key][3]
    drain, gate, source, model = schematic[key]
    for instance, (d, g, s, m) in sorted(simulated.items()):
        if m == model and g == gate and {d, s} == {drain, source}:
            return instance, model
    raise HeadroomError(f"no device of the simulated netlist matches {name} ({model}, {drain} {gate} {source})")


def probes(netlist_text, cells_dir):
    """ngspice device names, one per listed device, in the netlist being simulated."""
    simulated = subcircuits(netlist_text)
    names = []
    for path, cell, devices in DEVICES:
        schematic_text = (cells_dir / f"{cell.removesuffix('_unit')}.spice").read_text()
        schematic = mos_instances(subcircuits(schematic_text).get(cell, []))

        # Find a unit of a drawn parent in the parent's flat extraction
        if cell not in simulated and "." in path:
            parent_path, found = flattened(path, cell, schematic_text, simulated)
            for device in devices:
                if device.lower() not in found:
                    raise HeadroomError(f"{device} is not a MOS of {cell}")
                instance, model = found[device.lower()]
                names.append((f"{path}.{device.lower()}", f"m.x1.{parent_path}.{instance}.m{model}"))
            continue

        if cell not in simulated:
            raise HeadroomError(f"{cell} is not in the simulated netlist")
        block = mos_instances(simulated[cell])
        for device in devices:
            instance, model = locate(device, schematic, block)
            names.append((f"{path}.{device.lower()}", f"m.x1.{path}.{instance}.m{model}"))
    return names


def control(names, cases=CASES):
    """Control section: an operating point and every device's margin for each case."""
    lines = [".control", "set num_threads=1"]
    for case, current in cases:
        lines += [f"alter ithr dc = {current}", "op"]
        for label, name in names:
            lines += [f"let margin_mv = (abs(@{name}[vds]) - abs(@{name}[vdsat]))*1000",
                      f'echo "margin {case} {label} $&margin_mv"']
        lines.append("destroy $curplot")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def write_deck(path, names, root, cases=CASES):
    path.write_text("gerstrip DC headroom\n" + signoff_netlist() + BENCH.format(root=root, ithr=cases[0][1])
                    + control(names, cases))


def parse_margins(log, names, cases=CASES):
    """Margins in mV by case and device label."""
    margins = {}
    for case, _ in cases:
        for label, _ in names:
            match = re.search(rf"^margin {re.escape(case)} {re.escape(label)} (\S+)$", log, re.MULTILINE)
            if match is None:
                raise HeadroomError(f"no margin printed for {label} at {case}")
            margins[case, label] = float(match.group(1))
    return margins


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        root = Path.cwd()
        names = probes(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), root / "cells")
        deck = workdir / "headroom.sp"
        write_deck(deck, names, root)
        print(f"# operating points at {', '.join(f'Ithr {current}A' for _, current in CASES)}, trim code 15, "
              f"{len(names)} devices", flush=True)
        margins = parse_margins(run(deck), names)
    except (KeyError, OSError, ValueError, HeadroomError, SimulationError) as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    for case, _ in CASES:
        least = min(margin for (where, _), margin in margins.items() if where == case)
        print(f"# least at {case}: {least:.1f} mV")
    for (case, label), margin in sorted(margins.items(), key=lambda item: item[1]):
        print(f"# {case} {label} {margin:.1f} mV")
    print(f"headroom_mv = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
