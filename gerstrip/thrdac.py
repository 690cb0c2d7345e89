"""Threshold DAC codes, copy spread and line bandwidth"""

import math
import os
import statistics
import sys
from pathlib import Path

from gerstrip.ngspice import SimulationError, run, signoff_netlist

COPIES = 64
CODES = 256

# Channel gain at the top code: 10.6 uA of Ithr gives about 4.1 fC across Rth.
TOP_CURRENT_UA = 10.6
FC_PER_UA = 0.386

LOAD = "XNload{index} load{index} load{index} 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"

BENCH = """
* supply and reference, with a unit AC current on the reference for the line's bandwidth
Vdd vdd 0 {{vdd}}
Iref vdd iref dc 10u ac 1

* code from one swept source, bits at the supply's levels
Vcode code 0 0
{bits}

Xdac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref {outputs} vdd 0 gerstrip_thrdac

* channel ithr diodes, each behind a current probe
{loads}
"""


class DacError(RuntimeError):
    pass


def bench(copies=COPIES):
    bits = "\n".join(f"Bbit{bit} dac{bit} 0 V = v(vdd) * (floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))"
                     for bit in range(7, -1, -1))
    outputs = " ".join(f"ithr{index}" for index in range(copies))
    loads = "\n".join(f"Vsense{index} ithr{index} load{index} 0\n" + LOAD.format(index=index) for index in range(copies))
    return BENCH.format(bits=bits, outputs=outputs, loads=loads)


def control(copies=COPIES):
    probes = " ".join(f"i(vsense{index})" for index in range(copies))
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc vcode 0 {CODES - 1} 1",
        f"wrdata codes.dat {probes}",
        "alter vcode dc = 255",
        "ac dec 20 10 10meg",
        "let line = mag(v(xdac.gate))",
        "wrdata line.dat line",
        ".endc",
        ".end",
    ]) + "\n"


def read_table(path):
    """Columns of a wrdata file written with one scale and vector names, by name."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DacError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise DacError(f"{path} has a row that does not match its {len(names)} columns")
    columns = {name: [float(row[index]) for row in rows] for index, name in enumerate(names)}
    if any(not math.isfinite(value) for column in columns.values() for value in column):
        raise DacError(f"{path} holds a value that is not finite")
    return columns


def copy_currents(columns, copies=COPIES, codes=CODES):
    """Current of each copy at each code, in amperes, as currents[copy][code]."""
    scale = columns.get("v-sweep")
    if scale is None or [round(value) for value in scale] != list(range(codes)):
        raise DacError(f"the sweep does not cover codes 0 to {codes - 1} in steps of one")
    currents = []
    for index in range(copies):
        column = columns.get(f"i(vsense{index})")
        if column is None:
            raise DacError(f"no current for copy {index}")
        currents.append(column)
    return currents


def monotonic_errors(currents):
    """Code steps, over every copy, at which the copy's current falls."""
    return sum(1 for copy in currents for before, after in zip(copy, copy[1:]) if after < before)


def mean_by_code(currents):
    return [statistics.fmean(values) for values in zip(*currents)]


def spread_pct(values):
    """Sample standard deviation over the mean, in percent."""
    return 100 * statistics.stdev(values) / statistics.fmean(values)


def worst_dnl(means):
    """Largest step error in LSB, with the LSB taken from the end points."""
    lsb = (means[-1] - means[0]) / (len(means) - 1)
    if lsb <= 0:
        raise DacError("the top code gives no more current than code 0")
    return max(abs((after - before) / lsb - 1) for before, after in zip(means, means[1:]))


def noise_bandwidth(frequency, gain):
    """Equivalent noise bandwidth of a low-pass response, from its lowest frequency's gain, in Hz."""
    if len(frequency) < 2 or gain[0] <= 0:
        raise DacError("the line's response is empty or zero")
    if gain[-1] > 0.01 * gain[0]:
        raise DacError("the line's response has not fallen 40 dB by the end of the sweep")
    power = [(value / gain[0]) ** 2 for value in gain]
    return sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(frequency, frequency[1:], power, power[1:]))


def figures(currents, frequency, gain):
    top = [copy[-1] for copy in currents]
    spread = spread_pct(top)
    return {
        "full_scale_ua": statistics.fmean(top) * 1e6,
        "zero_code_na": max(abs(copy[0]) for copy in currents) * 1e9,
        "monotonic_errors": monotonic_errors(currents),
        "copy_spread_pct": spread,
        "copy_spread_fc": spread / 100 * TOP_CURRENT_UA * FC_PER_UA,
        "dnl_lsb": worst_dnl(mean_by_code(currents)),
        "line_bandwidth_khz": noise_bandwidth(frequency, gain) / 1e3,
    }


def main():
    try:
        workdir = Path(os.environ["SIGNOFF_DIR"])
        deck = workdir / "thrdac.sp"
        deck.write_text("gerstrip threshold DAC\n" + signoff_netlist() + bench() + control())
        print(f"# {CODES} codes into {COPIES} channel diodes, then the gate line's AC response at code {CODES - 1}", flush=True)
        run(deck)
        currents = copy_currents(read_table(workdir / "codes.dat"))
        line = read_table(workdir / "line.dat")
        found = figures(currents, line["frequency"], line["line"])
    except (KeyError, OSError, ValueError, DacError, SimulationError) as error:
        print(f"thrdac: error: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
