# Noise share tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

from gerstrip.noiseshare import (DeviceNamer, NoiseShareError, device_of, grouped, parse_printed, read_deck,
                                 report, shares)

ROOT = Path(__file__).resolve().parents[1]


def mos(path, rms, model="sky130_fd_pr__nfet_01v8"):
    name = f"onoise_total.m.{path}.m{model}"
    lines = [f"{name} = {rms:.10e}"]
    # partial sources of the same device, which must not count twice
    lines += [f"{name}.id = {0.9 * rms:.10e}", f"{name}.1overf = {0.4 * rms:.10e}", f"{name}.rd = 0.0"]
    return lines


def kit_resistor(path, body, head):
    lines = []
    for part, rms in (("rbody", body), ("rhead", head)):
        name = f"onoise_total_r.{path}.{part}"
        lines += [f"{name} = {rms:.10e}", f"{name}_thermal = {rms:.10e}", f"{name}_1overf = 0.0"]
    return lines


def summary(devices):
    """Printed noise2 plot for MOS, kit resistor and plain resistor entries, with a consistent total."""
    lines, power = [], 0.0
    for kind, path, values in devices:
        if kind == "mos":
            lines += mos(path, values)
            power += values ** 2
        elif kind == "kit":
            lines += kit_resistor(path, *values)
            power += sum(value ** 2 for value in values)
        else:
            lines += [f"onoise_total_{path} = {values:.10e}", f"onoise_total_{path}_thermal = {values:.10e}"]
            power += values ** 2
    lines.append(f"onoise_total = {math.sqrt(power):.10e}")
    lines.append(f"inoise_total = {1e3 * math.sqrt(power):.10e}")
    return "\n".join(lines)


DEVICES = [
    ("mos", "x1.xpre.xm1", 4e-3),
    ("kit", "x1.xint1.xrc", (2e-3, 1e-3)),
    ("mos", "x1.xbl.xmn", 1e-3),
    ("plain", "rcal", 5e-4),
]


def test_known_shares():
    ranked, total = shares(parse_printed(summary(DEVICES)))
    assert total == pytest.approx(math.sqrt(16e-6 + 5e-6 + 1e-6 + 0.25e-6))
    names = [name for name, _ in ranked]
    assert names == ["x1.xpre.xm1", "x1.xint1.xrc", "x1.xbl.xmn", "rcal"]
    percents = dict(ranked)
    assert percents["x1.xpre.xm1"] == pytest.approx(100 * 16 / 22.25)
    assert percents["x1.xint1.xrc"] == pytest.approx(100 * 5 / 22.25)
    assert sum(percents.values()) == pytest.approx(100)


def test_order_follows_the_values_both_ways():
    small_first = [("mos", "x1.a.xm1", 1e-3), ("mos", "x1.b.xm2", 3e-3)]
    large_first = [("mos", "x1.a.xm1", 3e-3), ("mos", "x1.b.xm2", 1e-3)]
    assert [name for name, _ in shares(parse_printed(summary(small_first)))[0]] == ["x1.b.xm2", "x1.a.xm1"]
    assert [name for name, _ in shares(parse_printed(summary(large_first)))[0]] == ["x1.a.xm1", "x1.b.xm2"]


def test_device_of_keeps_own_elements():
    assert device_of("x1.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt") == "x1.xpre.xm1"
    assert device_of("x1.xint1.xra.rbody") == "x1.xint1.xra"
    assert device_of("x1.xpre.m0") == "x1.xpre.m0"
    assert device_of("rcal") == "rcal"


def test_report_lists_the_largest():
    ranked, _ = shares(parse_printed(summary(DEVICES)))
    lines = report(ranked, 2).splitlines()
    assert lines == [f"# noise share x1.xpre.xm1 {100 * 16 / 22.25:.2f} %",
                     f"# noise share x1.xint1.xrc {100 * 5 / 22.25:.2f} %"]


def test_missing_total_fails():
    text = "\n".join(line for line in summary(DEVICES).splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(NoiseShareError, match="no onoise_total"):
        shares(parse_printed(text))


def test_incomplete_summary_fails():
    # a device dropped from the printout leaves the total unexplained
    text = "\n".join(line for line in summary(DEVICES).splitlines() if "xint1" not in line)
    with pytest.raises(NoiseShareError, match="add up to"):
        shares(parse_printed(text))


def test_garbled_value_fails():
    text = summary(DEVICES).replace("onoise_total = ", "onoise_total = x", 1)
    with pytest.raises(NoiseShareError, match="not a number"):
        parse_printed(text)


def test_command_line(tmp_path):
    path = tmp_path / "noise_summary.txt"
    path.write_text(summary(DEVICES))
    (tmp_path / "run.sp").write_text("deck with no instances of the paths\n.end\n")
    result = subprocess.run([sys.executable, "-m", "gerstrip.noiseshare", str(path), "--count", "3",
                             "--deck", str(tmp_path / "run.sp")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0].startswith("# noise share x1.xpre.xm1 ")
    assert len(result.stdout.splitlines()) == 3


def test_command_line_without_input_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gerstrip.noiseshare", str(tmp_path / "missing.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "noiseshare: error" in result.stderr


# a block as drawn and extracted: XM1 in two fingers (one with drain and source swapped), XRS in two
# series segments joined by a net of the layout's own, XMA and XMB in parallel on the same nets, and a
# shorted dummy resistor
SCHEMATIC = """* amplifier
.subckt gerstrip_amp in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
XRS vdd out vss sky130_fd_pr__res_high_po w=0.35 l=20
XMA out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xunit1 out vss gerstrip_amp_unit
.ends gerstrip_amp

.subckt gerstrip_amp_unit top vss
XRU top tail vss sky130_fd_pr__res_high_po w=0.35 l=5
XMU tail tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gerstrip_amp_unit
"""

EXTRACTED = """* extracted amplifier
.subckt gerstrip_amp in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29
+ w=5 l=1
X2 vdd net_3_4 vss sky130_fd_pr__res_high_po_0p35 l=10
X3 net_3_4 out vss sky130_fd_pr__res_high_po_0p35 l=10
X4 out vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X5 vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
X6 out xunit1_tail vss sky130_fd_pr__res_high_po_0p35 l=5
X7 xunit1_tail xunit1_tail vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends gerstrip_amp
"""

DECK = """amplifier noise
.include cells.spice
X1 in out vdd 0 gerstrip_amp
R9 out 0 1k
.end
"""

EXTRACTED_NOISE = [
    ("mos", "x1.x0", 2e-3), ("mos", "x1.x1", 2e-3),
    ("kit", "x1.x2.x0", (1e-3, 0.0)), ("kit", "x1.x3.x0", (1e-3, 0.0)),
    ("mos", "x1.x4", 1e-3, "sky130_fd_pr__pfet_01v8"),
    ("kit", "x1.x5.x0", (0.0, 0.0)),
    ("kit", "x1.x6.x0", (0.5e-3, 0.0)), ("mos", "x1.x7", 0.5e-3),
    ("plain", "r.r9", 1e-3),
]


def extracted_summary(entries):
    lines, power = [], 0.0
    for kind, path, values, *model in entries:
        if kind == "mos":
            lines += mos(path, values, *model)
            power += values ** 2
        elif kind == "kit":
            lines += kit_resistor(path, *values)
            power += sum(value ** 2 for value in values)
        else:
            lines += [f"onoise_total_{path} = {values:.10e}"]
            power += values ** 2
    lines.append(f"onoise_total = {math.sqrt(power):.10e}")
    return "\n".join(lines), power


@pytest.fixture
def extracted_run(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "gerstrip_amp.spice").write_text(SCHEMATIC)
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text(EXTRACTED)
    (run / "run.sp").write_text(DECK)
    return run, cells


def test_extracted_fingers_and_segments_take_their_schematic_names(extracted_run):
    run, cells = extracted_run
    text, power = extracted_summary(EXTRACTED_NOISE)
    ranked, _ = shares(parse_printed(text))
    percents = dict(grouped(ranked, DeviceNamer(read_deck(run / "run.sp"), cells)))
    assert percents["x1.XM1"] == pytest.approx(100 * 8e-6 / power)
    assert percents["x1.XRS"] == pytest.approx(100 * 2e-6 / power)
    assert percents["x1.XMA+XMB"] == pytest.approx(100 * 1e-6 / power)
    assert percents["x1.Xunit1.XRU"] == pytest.approx(100 * 0.25e-6 / power)
    assert percents["x1.Xunit1.XMU"] == pytest.approx(100 * 0.25e-6 / power)
    assert percents["x1.dummies"] == 0
    assert percents["r9"] == pytest.approx(100 * 1e-6 / power)
    assert not [name for name in percents if "unmatched" in name]


def test_grouped_order_follows_the_values_both_ways(extracted_run):
    run, cells = extracted_run
    namer = DeviceNamer(read_deck(run / "run.sp"), cells)
    for finger, segment in ((3e-3, 1e-3), (1e-3, 3e-3)):
        entries = [("mos", "x1.x0", finger), ("kit", "x1.x2.x0", (segment, 0.0))]
        ranked = grouped(shares(parse_printed(extracted_summary(entries)[0]))[0], namer)
        expected = ["x1.XM1", "x1.XRS"] if finger > segment else ["x1.XRS", "x1.XM1"]
        assert [name for name, _ in ranked] == expected


def test_schematic_block_keeps_its_names(extracted_run):
    run, cells = extracted_run
    (run / "cells.spice").write_text(SCHEMATIC)
    namer = DeviceNamer(read_deck(run / "run.sp"), cells)
    assert namer.name("x1.xm1") == "x1.XM1"
    assert namer.name("x1.xunit1.xru.x0") == "x1.Xunit1.XRU"


def test_unmatched_device_is_named_so(extracted_run):
    run, cells = extracted_run
    (run / "cells.spice").write_text(EXTRACTED.replace("X4 out vdd vdd vdd", "X4 out in vdd vdd"))
    namer = DeviceNamer(read_deck(run / "run.sp"), cells)
    assert namer.name("x1.x4") == "x1.X4 (unmatched)"
    assert namer.name("x1.x0") == "x1.XM1"


def test_schematic_without_the_block_fails(extracted_run):
    run, cells = extracted_run
    (cells / "gerstrip_amp.spice").write_text(SCHEMATIC.replace("gerstrip_amp ", "gerstrip_other ", 1))
    namer = DeviceNamer(read_deck(run / "run.sp"), cells)
    with pytest.raises(NoiseShareError, match="no subcircuit gerstrip_amp"):
        namer.name("x1.x0")


def test_command_line_without_deck_fails(tmp_path):
    path = tmp_path / "noise_summary.txt"
    path.write_text(summary(DEVICES))
    result = subprocess.run([sys.executable, "-m", "gerstrip.noiseshare", str(path),
                             "--deck", str(tmp_path / "missing.sp")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "noiseshare: error" in result.stderr
