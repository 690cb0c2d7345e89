"""DC headroom of the threshold DAC and the bias bank"""

import os
import re
import sys
from pathlib import Path

from gerstrip.headroom import mos_instances, subcircuits
from gerstrip.ngspice import SimulationError, run, signoff_netlist

COPIES = 64

# Switches run in triode and MOS capacitors carry no current, so neither has a margin to keep.
NOT_SATURATED = {("gerstrip_thrdac_unit", "xmswitch"), ("gerstrip_thrdac", "xcgate"), ("gerstrip_biasbank", "xcgate")}

LOAD = "XNload{index} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"

BENCH = """
* supply, and a reference for each block
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Irefbank vdd irefbank 10u

* top code
Vtop top 0 {{vdd}}
Xdac top top top top top top top top iref {dac_outputs} vdd 0 gerstrip_thrdac
Xbank irefbank {bank_outputs} vdd 0 gerstrip_biasbank

* channel ithr and iref diodes
{loads}
"""


class HeadroomError(RuntimeError):
    pass


def subcircuit_of(words, known):
    """Name of the subcircuit that an instance line calls, or None."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if names and names[-1] in known else None


def devices(text, cell, path):
    """Label and ngspice name of every MOS under an instance of cell that must stay saturated."""
    blocks = subcircuits(text)
    if cell not in blocks:
        raise HeadroomError(f"{cell} is not in the simulated netlist")
    found = []
    mos = mos_instances(blocks[cell])
    for words in blocks[cell]:
        name = words[0].lower()
        if name in mos:
            if (cell, name) not in NOT_SATURATED:
                found.append((f"{path}.{name}", f"m.{path}.{name}.m{mos[name][3]}"))
        elif (inner := subcircuit_of(words, blocks)) is not None:
            found += devices(text, inner, f"{path}.{name}")
    return found


def bench(copies=COPIES):
    loads = "\n".join(LOAD.format(index=f"{block}{index}", net=f"{net}{index}")
                      for block, net in (("dac", "ithr"), ("bank", "chref")) for index in range(copies))
    return BENCH.format(dac_outputs=" ".join(f"ithr{index}" for index in range(copies)),
                        bank_outputs=" ".join(f"chref{index}" for index in range(copies)), loads=loads)


def control(names):
    lines = [".control", "set num_threads=1", "op"]
    for label, name in names:
        lines += [f"let margin_mv = (abs(@{name}[vds]) - abs(@{name}[vdsat]))*1000", f'echo "margin {label} $&margin_mv"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def parse_margins(log, names):
    """Margins in mV by device label."""
    margins = {}
    for label, _ in names:
        match = re.search(rf"^margin {re.escape(label)} (\S+)$", log, re.MULTILINE)
        if match is None:
            raise HeadroomError(f"no margin printed for {label}")
        margins[label] = float(match.group(1))
    return margins


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        names = devices(netlist, "gerstrip_thrdac", "xdac") + devices(netlist, "gerstrip_biasbank", "xbank")
        deck = workdir / "dachead.sp"
        deck.write_text("gerstrip DAC and bias bank headroom\n" + signoff_netlist() + bench() + control(names))
        print(f"# operating point at the DAC's top code, {len(names)} devices", flush=True)
        margins = parse_margins(run(deck), names)
    except (KeyError, OSError, ValueError, HeadroomError, SimulationError) as error:
        print(f"dachead: error: {error}", file=sys.stderr)
        return 1

    # Print the least of each kind of device, then the figure
    least = {}
    for label, margin in margins.items():
        kind = re.sub(r"\d+[a-z]?(?=\.|$)", "", label)
        if kind not in least or margin < margins[least[kind]]:
            least[kind] = label
    for label in sorted(least.values(), key=margins.get):
        print(f"# {label} {margins[label]:.1f} mV")
    print(f"headroom_mv = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
