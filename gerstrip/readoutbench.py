# Configuration, exposure and readout of a three-channel cut of the block

import argparse
import os
import re
import sys
from pathlib import Path

from gerstrip.countbench import (HIT_FC, NOMINAL_CODE, ROOT, CountError, channels, compile_image)
from gerstrip.ngspice import SimulationError, run, signoff_netlist

READOUT_BENCH = "benches/logic/gerstrip_readout_bench.sv"
TRIMS = (7, 8, 9)
CALEN = (1, 0, 1)

# The DAC starts at its reset code 255 and its filtered copies take about 20 us to reach the loaded code.
SETTLE_NS = 25000.0

# Hits after the exposure opens, by strip, in ns; the centre's last two land during the first readout
FIRST = {"l": (300.0,), "h": (700.0, 1100.0, 1500.0), "r": (1900.0, 2300.0)}
DURING_READOUT = {"h": (2900.0, 3200.0)}
FIRST_LATCH_NS = 2700.0
SECOND_LATCH_NS = 3700.0

ITHR_LINE = re.compile(r"^ithr_h at (\S+) us = (\S+)\s*$", re.MULTILINE)
WORD_LINE = re.compile(r"^exposure (\d) word (\d) = (\d+)\s*$", re.MULTILINE)
LOADED_LINE = re.compile(r"^loaded dac (\d+) trims (\d+) (\d+) (\d+) calen ([01x]{3})\s*$", re.MULTILINE)
DONE_LINE = re.compile(r"^readout done, code changes (\d+)\s*$", re.MULTILINE)


class ReadoutError(RuntimeError):
    pass


def expected_words():
    """Words of both readouts, slice 0 (the left strip) first."""
    first = [len(FIRST.get(strip, ())) for strip in "lhr"]
    second = [len(DURING_READOUT.get(strip, ())) for strip in "lhr"]
    return {1: first, 2: second}


def links():
    """Configuration links of the three slices as one vector, slice 0 in the low bits."""
    value = 0
    for channel, (trim, calen) in enumerate(zip(TRIMS, CALEN)):
        value |= (calen << 4 | trim) << (5 * channel)
    return value


def schedule():
    start = SETTLE_NS
    return f"""initial begin
    done = 1'b0;

    // Reset after time zero, because a level that starts low gives the flops no edge
    #5 rst_n = 1'b0;
    #15 rst_n = 1'b1;

    configure(8'd{NOMINAL_CODE}, 15'd{links()});
    watching = 1'b1;

    // Wait for the DAC, then count
    #({start - 100:.1f} - $realtime) clock_on = 1'b1;
    #100 expose = 1'b1;
    read_out({start + FIRST_LATCH_NS:.1f}, 1);
    read_out({start + SECOND_LATCH_NS:.1f}, 2);
    watching = 1'b0;
    $display("readout done, code changes %0d", changes);
    done = 1'b1;
end
"""


def hits():
    found = {}
    for table in (FIRST, DURING_READOUT):
        for strip, times in table.items():
            found.setdefault(strip, []).extend((SETTLE_NS + time, HIT_FC) for time in times)
    return found


def deck_text(vdd):
    nets = [f"dac{bit}" for bit in range(7, -1, -1)] + [f"trim_{strip}{bit}" for strip in "lhr" for bit in range(3, -1, -1)]
    outputs = " ".join(f"digital_{net}" for net in nets + ["done"])
    levels = " ".join(nets + ["done_level"])
    stop = SETTLE_NS + SECOND_LATCH_NS + 700
    marks = [5000.0, 10000.0, 15000.0, 20000.0, SETTLE_NS, stop]
    settling = "\n".join(f"meas tran ithr_at_{index} find v(ithr_h) at={mark:.0f}n\n"
                         f"echo \"ithr_h at {mark / 1000:.1f} us = $&ithr_at_{index}\""
                         for index, mark in enumerate(marks))
    return f"""gerstrip configuration, exposure and readout of three channels
{signoff_netlist()}
.include {ROOT}/cells/gerstrip_channel.spice
{channels(vdd, hits(), own_trims=True)}
* slices, whose codes drive the DAC's bits and the trim pins
Aslices [hit_l hit_h hit_r] [{outputs}] slices
.model slices d_cosim simulation="ivlng" sim_args=["readout.vvp"]
Acodes [{outputs}] [{levels}] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Rdone done_level 0 1k

.control
set num_threads=1
save v(out_h) v(out_l) v(out_r) v(xh.sh2) v(done_level) v(ithr_h)
tran 20n {stop:.0f}n
meas tran finished max v(done_level)
echo "finished = $&finished"
{settling}
.endc
.end
"""


def parse(log):
    loaded = LOADED_LINE.findall(log)
    done = DONE_LINE.findall(log)
    if len(loaded) != 1 or len(done) != 1:
        raise ReadoutError("the bench's load or its end is missing from the log")
    words = {}
    for exposure, channel, value in WORD_LINE.findall(log):
        words.setdefault(int(exposure), {})[int(channel)] = int(value)
    for exposure in (1, 2):
        if sorted(words.get(exposure, {})) != [0, 1, 2]:
            raise ReadoutError(f"the words of readout {exposure} are missing from the log")
    dac, *trims, calen = loaded[0]
    return int(dac), [int(trim) for trim in trims], calen, words, int(done[0])


def errors(dac, trims, calen, words, changes):
    """Words that came back wrong, a wrong load, and every code change while counting and shifting."""
    count = changes
    count += dac != NOMINAL_CODE
    count += sum(trim != wanted for trim, wanted in zip(trims, TRIMS))
    count += calen != "".join(str(bit) for bit in reversed(CALEN))
    for exposure, wanted in expected_words().items():
        count += sum(words[exposure][channel] != value for channel, value in enumerate(wanted))
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Configuration, exposure and readout on three transistor channels")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the slice's RTL")
    arguments = parser.parse_args(argv)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
        (workdir / "readout_schedule.svh").write_text(schedule())
        compile_image(workdir, READOUT_BENCH, "gerstrip_readout_bench", "readout.vvp", arguments.rtl)
        deck = workdir / "readout.sp"
        deck.write_text(deck_text(vdd))
        print(f"# configuration, {SETTLE_NS / 1000:.0f} us for the DAC, two exposures read out", flush=True)
        log = run(deck)
        dac, trims, calen, words, changes = parse(log)
        levels = [(float(time), float(level)) for time, level in ITHR_LINE.findall(log)]
        if len(levels) != 6:
            raise ReadoutError("the DAC's settling marks are missing from the log")
    except (KeyError, ValueError, OSError, CountError, ReadoutError, SimulationError) as error:
        print(f"readoutbench: error: {error}", file=sys.stderr)
        return 1

    print(f"# loaded DAC code {dac}, trims {trims}, calibration enables {calen}")
    for exposure, wanted in expected_words().items():
        got = [words[exposure][channel] for channel in range(3)]
        print(f"# readout {exposure}: words {got}, {wanted} expected")
    print(f"# code changes while counting and reading out: {changes}")
    for time, level in levels:
        print(f"# centre channel's ithr pin at {time:.1f} us: {1000 * level:.2f} mV")
    print(f"errors = {errors(dac, trims, calen, words, changes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
