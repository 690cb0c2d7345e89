# Hits counted on transistors, with the readout slices co-simulated

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from gerstrip.ngspice import SimulationError, run, signoff_netlist

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/gerstrip_slice.sv", "rtl/gerstrip_readout.sv")
COUNT_BENCH = "benches/logic/gerstrip_count_bench.sv"

HIT_FC = 2.0
SMALL_FC = 0.5
PULSE_NS = 0.75
LEAD_NS = 100.0

# Threshold DAC code of the nominal 1.30 fC threshold: 66 LSB of 10/240 uA is 2.75 uA
NOMINAL_CODE = 66

# Least spacing at which two 2 fC hits both count, from the spacing scan of gerstrip.resolving
RESOLVING_NS = {"tt": 64.0, "ss_hot": 68.0, "ss_cold": 65.0, "ff_cold": 59.0}
PAIR_MARGIN = 1.1

WINDOW_LINE = re.compile(r"^window (\d+) counts (\d+) (\d+) (\d+)\s*$", re.MULTILINE)


class CountError(RuntimeError):
    pass


@dataclass
class Window:
    """Hits on the centre strip between one latch and the next."""
    hits: list
    end_ns: float

    @property
    def expected(self):
        return sum(1 for _, charge in self.hits if charge >= HIT_FC)


def windows_of(groups, start_ns=300.0, period_ns=400.0):
    """One window a period for each group of (offset in ns, charge) hits, latched before the next opens."""
    windows = []
    for index, group in enumerate(groups):
        first = start_ns + index * period_ns
        windows.append(Window([(first + offset, charge) for offset, charge in group], first + period_ns - LEAD_NS))
    return windows


def train(pair_ns):
    """Windows of the count bench: single 2 fC hits, sub-threshold hits and one close pair."""
    single, small = [(0.0, HIT_FC)], [(0.0, SMALL_FC)]
    return windows_of([single, single, small, single, [(0.0, HIT_FC), (pair_ns, HIT_FC)], small, single])


def hit_source(name, node, hits):
    """A current source with one 1 ns pulse for each hit, 0.25 ns edges."""
    points = ["0 0"]
    for time, charge in hits:
        amplitude = charge * 1e-15 / (PULSE_NS * 1e-9)
        points += [f"{time}n 0", f"{time + 0.25}n {amplitude:.6g}", f"{time + 0.75}n {amplitude:.6g}",
                   f"{time + 1.0}n 0"]
    return f"{name} 0 {node} pwl(" + " ".join(points) + ")"


def schedule(windows):
    return "".join(f"close_window({window.end_ns:.1f}, {index});\n" for index, window in enumerate(windows))


def compile_image(workdir, bench, top, image, rtl=ROOT / "rtl"):
    """Icarus image of the slices under a bench module, with the bench's include from workdir, for d_cosim."""
    if shutil.which("iverilog") is None:
        raise CountError("iverilog is not installed")
    sources = [str(Path(rtl) / Path(path).name) for path in RTL] + [str(ROOT / bench)]
    command = ["iverilog", "-g2012", "-I", str(workdir), "-s", top, "-o", str(workdir / image)] + sources
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CountError(f"iverilog failed: {result.stderr.strip()}")


def compile_slices(workdir, windows, rtl=ROOT / "rtl"):
    (workdir / "count_windows.svh").write_text(schedule(windows))
    compile_image(workdir, COUNT_BENCH, "gerstrip_count_bench", "count.vvp", rtl)


def references(vdd, code=None):
    """The bias bank and the threshold DAC, with the channels on three of their copies.

    With no code, the DAC's bits are nets dac7 to dac0 that the deck drives elsewhere.
    """
    bits = ""
    if code is not None:
        bits = "\n".join(f"Vdac{bit} dac{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(7, -1, -1))
    spare_iref = " ".join(f"iref_spare{copy}" for copy in range(3, 64))
    spare_ithr = " ".join(f"ithr_spare{copy}" for copy in range(3, 64))
    parks = "\n".join(f"Vpark_iref{copy} iref_spare{copy} 0 0.7\nVpark_ithr{copy} ithr_spare{copy} 0 0.7"
                      for copy in range(3, 64))
    return f"""
* supply, the block's reference and the DAC's reference
Vdd vdd 0 {vdd}
Iref_bank vdd iref_bank 10u
Iref_dac vdd iref_dac 10u

* bias bank and threshold DAC, copies 0 to 2 into the channels
Xbank iref_bank iref_l iref_h iref_r {spare_iref} vdd 0 gerstrip_biasbank
{bits}
Xdac dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref_dac ithr_l ithr_h ithr_r {spare_ithr} vdd 0 gerstrip_thrdac

* spare copies held near a channel diode's level
{parks}
"""


def channels(vdd, hits, code=None, own_trims=False):
    """Three channels on the three-strip sensor with their references, hits by strip (l, h, r).

    With own_trims, each channel's trim pins are nets trim_l3 ... trim_r0 that the deck drives; else
    all three sit at code 8 through 1k pin drivers.
    """
    if own_trims:
        trims = {strip: " ".join(f"trim_{strip}{bit}" for bit in range(3, -1, -1)) for strip in "lhr"}
        drivers = ""
    else:
        trims = {strip: "t3 t2 t1 t0" for strip in "lhr"}
        drivers = f"""
* trim code 8 through 1k pin drivers
Vhigh high 0 {vdd}
Rt3 high t3 1k
Rt2 t2 0 1k
Rt1 t1 0 1k
Rt0 t0 0 1k
"""
    sources = "\n".join(hit_source(f"Ihit_{strip}", f"in_{strip}", hits[strip]) for strip in "lhr" if hits.get(strip))
    return f"""{references(vdd, code)}{drivers}
* calibration inputs idle
Rcal_h cal_h 0 50
Rcal_l cal_l 0 50
Rcal_r cal_r 0 50

* sensor: 4 pF to backplane, 7 pF between strips, outer 7 pF to ground
Cb_h in_h 0 4p
Cb_l in_l 0 4p
Cb_r in_r 0 4p
Cis_hl in_h in_l 7p
Cis_hr in_h in_r 7p
Cis_lo in_l 0 7p
Cis_ro in_r 0 7p

* hits
{sources}

* channels
Xh in_h cal_h out_h {trims["h"]} iref_h ithr_h vdd 0 gerstrip_channel_wired
Xl in_l cal_l out_l {trims["l"]} iref_l ithr_l vdd 0 gerstrip_channel_wired
Xr in_r cal_r out_r {trims["r"]} iref_r ithr_r vdd 0 gerstrip_channel_wired
Cl_h out_h 0 20f
Cl_l out_l 0 20f
Cl_r out_r 0 20f

* each out read at half the supply
Aout [out_l out_h out_r] [hit_l hit_h hit_r] out_bridge
.model out_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
"""


def deck_text(vdd, windows):
    hits = [hit for window in windows for hit in window.hits]
    stop = windows[-1].end_ns + 50
    return f"""gerstrip hits counted by the readout slices
{signoff_netlist()}
.include {ROOT}/cells/gerstrip_channel.spice
{channels(vdd, {"h": hits}, NOMINAL_CODE)}
* slices
Aslices [hit_l hit_h hit_r] [done] slices
.model slices d_cosim simulation="ivlng" sim_args=["count.vvp"]
Adone [done] [done_level] done_bridge
.model done_bridge dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Rdone done_level 0 1k

.control
set num_threads=1
save v(out_h) v(out_l) v(out_r) v(xh.sh2) v(done_level)
tran 0.5n {stop:.0f}n
meas tran finished max v(done_level)
echo "finished = $&finished"
.endc
.end
"""


def parse_counts(log, windows):
    """Counts of the left, centre and right slices in each window, from the slices' own printout."""
    found = {int(index): (int(left), int(centre), int(right))
             for index, left, centre, right in WINDOW_LINE.findall(log)}
    missing = [index for index in range(len(windows)) if index not in found]
    if missing:
        raise CountError(f"no counts for windows {missing}")
    if "windows done" not in log:
        raise CountError("the slices' schedule did not finish")
    return [found[index] for index in range(len(windows))]


def count_windows(windows, vdd, folder, rtl=ROOT / "rtl"):
    """Simulate the centre strip's windows on three channels and read each window's three counts."""
    compile_slices(folder, windows, rtl)
    deck = folder / "count.sp"
    deck.write_text(deck_text(vdd, windows))
    return parse_counts(run(deck), windows)


def count_errors(windows, counts):
    """Hits not counted exactly once, plus counts from sub-threshold hits or on the neighbours."""
    errors = 0
    for window, (left, centre, right) in zip(windows, counts):
        errors += abs(centre - window.expected) + left + right
    return errors


def pair_spacing(corner):
    try:
        resolving = RESOLVING_NS[corner]
    except KeyError:
        raise CountError(f"no resolving time for corner {corner}") from None
    if not resolving > 0:
        raise CountError(f"the resolving time at {corner} is not stated")
    return round(resolving * PAIR_MARGIN, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="2 fC hits counted by the slices on three transistor channels")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the slice's RTL")
    parser.add_argument("--pair", type=float, help="spacing of the close pair in ns, in place of the corner's")
    arguments = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        pair_ns = arguments.pair or pair_spacing(corner)
        windows = train(pair_ns)
        print(f"# {corner}: pair of 2 fC hits {pair_ns} ns apart, {len(windows)} windows", flush=True)
        counts = count_windows(windows, vdd, workdir, arguments.rtl)
    except (KeyError, ValueError, OSError, CountError, SimulationError) as error:
        print(f"countbench: error: {error}", file=sys.stderr)
        return 1

    for index, (window, (left, centre, right)) in enumerate(zip(windows, counts)):
        charges = ", ".join(f"{charge} fC at {time:.1f} ns" for time, charge in window.hits)
        print(f"# window {index} ({charges}): counts {left} {centre} {right}, {window.expected} expected at the centre")
    print(f"count_errors = {count_errors(windows, counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
