"""Threshold-edge search on the transistor channel"""

import os
import re
import sys
from pathlib import Path

from gerstrip.ngspice import SimulationError, run, signoff_netlist
from gerstrip.trim import TARGET_FC, TrimError, choose_code, ideal_code

MEASURED_CODES = (0, 8, 15)
DEFAULT_CODE = 8
LOW_FC = 0.05
HIGH_FC = 2.4
STEPS = 8
VOLTS_PER_FC = 0.01  # 100 fF calibration capacitor

# Ithr for the nominal 1.30 fC at code 8 at tt; a run with --at ithr=AMPS sets another
ITHR = "2.75u"
ITHR_VALUE = re.compile(r"^\d+(\.\d*)?([eE][-+]?\d+)?[munp]?$")

# The threshold bench also runs from Ithr 0 to 4 fC, so it brackets wider, from a small negative charge that
# never fires a threshold at or above zero, and takes more steps.
THRESHOLD_LOW_FC = -0.25
THRESHOLD_HIGH_FC = 4.8
THRESHOLD_STEPS = 11

BENCH = """
.include {root}/cells/gerstrip_channel.spice

* supply and references
Vdd vdd 0 {{vdd}}
Iref vdd iref 10u
Ithr vdd ithr {ithr}

* trim pins through 1k drivers
Vt3 d3 0 0
Vt2 d2 0 0
Vt1 d1 0 0
Vt0 d0 0 0
Rt3 d3 t3 1k
Rt2 d2 t2 1k
Rt1 d1 t1 1k
Rt0 d0 t0 1k

* calibration step through 50 ohm, 1 ns edges
Vcal dcal 0 pulse(0 0 20n 1n 1n 300n 600n)
Rcal dcal cal 50

* sensor, neighbours at AC ground
Cdet in 0 18p

X1 in cal out t3 t2 t1 t0 iref ithr vdd 0 gerstrip_channel_wired
Cl out 0 20f

"""

SEARCH = """
* code {code}
alter vt3 dc = {bit3}
alter vt2 dc = {bit2}
alter vt1 dc = {bit1}
alter vt0 dc = {bit0}
foreach charge {low} {high}
  alter @vcal[pulse] = [ 0 $charge 20n 1n 1n 300n 600n ]
  tran 100p 120n
  meas tran top max v(out) from=20n to=120n
  echo "bracket_{code} $charge $&top"
  destroy $curplot
end
set low = {low}
set high = {high}
foreach step {steps}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter @vcal[pulse] = [ 0 $middle 20n 1n 1n 300n 600n ]
  tran 100p 120n
  meas tran top max v(out) from=20n to=120n
  if top > {half}
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy $curplot
end
let edge = ($low + $high)/2
echo "edge_{code} $&edge"
"""


class SearchError(RuntimeError):
    pass


def code_bits(code, vdd):
    return {f"bit{bit}": f"{vdd}" if code >> bit & 1 else "0" for bit in range(4)}


def ithr():
    """Threshold current of the run, from --at ithr=AMPS or the nominal."""
    value = os.environ.get("SIGNOFF_ITHR", ITHR).strip()
    if not ITHR_VALUE.match(value):
        raise ValueError(f"Ithr {value!r} is not a current such as 2.0u")
    return value


def write_deck(path, codes, vdd, current=ITHR, bracket=(LOW_FC, HIGH_FC), steps=STEPS):
    root = Path.cwd()
    searches = []
    for code in codes:
        searches.append(SEARCH.format(code=code, low=bracket[0] * VOLTS_PER_FC, high=bracket[1] * VOLTS_PER_FC,
                                      steps=" ".join(str(step) for step in range(steps)),
                                      half=vdd / 2, **code_bits(code, vdd)))
    control = ".control\nset num_threads=1\nsave v(out)\n" + "".join(searches) + ".endc\n.end\n"
    path.write_text("gerstrip threshold-edge search\n" + signoff_netlist()
                    + BENCH.format(root=root, ithr=current) + control)


def parse_edges(log, codes, vdd, bracket=(LOW_FC, HIGH_FC)):
    edges = {}
    for code in codes:
        brackets = re.findall(rf"^bracket_{code} (\S+) (\S+)$", log, re.MULTILINE)
        if len(brackets) != 2:
            raise SearchError(f"code {code}: bracket runs missing from the log")
        (_, low_top), (_, high_top) = brackets
        if float(low_top) > vdd / 2 or float(high_top) < vdd / 2:
            raise SearchError(f"code {code}: the edge is not between {bracket[0]} and {bracket[1]} fC")
        match = re.search(rf"^edge_{code} (\S+)$", log, re.MULTILINE)
        if match is None:
            raise SearchError(f"code {code}: no edge in the log")
        edges[code] = float(match.group(1)) / VOLTS_PER_FC
    return edges


def search(codes, vdd, workdir, name, current=ITHR, bracket=(LOW_FC, HIGH_FC), steps=STEPS):
    deck = workdir / f"{name}.sp"
    write_deck(deck, codes, vdd, current, bracket, steps)
    print(f"# searching codes {', '.join(map(str, codes))} at Ithr {current}A", flush=True)
    return parse_edges(run(deck), codes, vdd, bracket)


def threshold_at_default_code():
    """Edge at the mid-range code only, for the threshold at each corner."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        current = ithr()
        edge = search((DEFAULT_CODE,), vdd, workdir, "threshold", current,
                      (THRESHOLD_LOW_FC, THRESHOLD_HIGH_FC), THRESHOLD_STEPS)[DEFAULT_CODE]
    except (KeyError, ValueError, OSError, SearchError, SimulationError) as error:
        print(f"trimsearch: error: {error}", file=sys.stderr)
        return 1

    print(f"threshold_fc = {edge:.4f}")
    return 0


def main():
    if sys.argv[1:] == ["--threshold"]:
        return threshold_at_default_code()
    if sys.argv[1:]:
        print(f"trimsearch: error: unknown arguments {' '.join(sys.argv[1:])}", file=sys.stderr)
        return 2

    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        current = ithr()
        edges = search(MEASURED_CODES, vdd, workdir, "measure", current)
        codes = list(edges)
        thresholds = [edges[code] for code in codes]
        code = choose_code(codes, thresholds)
        trimmed = search((code,), vdd, workdir, "trimmed", current)[code]
    except (KeyError, ValueError, OSError, SearchError, SimulationError, TrimError) as error:
        print(f"trimsearch: error: {error}", file=sys.stderr)
        return 1

    for measured in codes:
        print(f"# edge at code {measured}: {edges[measured]:.4f} fC")
    print(f"# chosen code {code}, edge {trimmed:.4f} fC")
    print(f"residual_fc = {trimmed - TARGET_FC:.5f}")
    print(f"ideal_code = {ideal_code(codes, thresholds):.3f}")
    print(f"offset_fc = {edges[DEFAULT_CODE] - TARGET_FC:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
