# Noise share tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

from gerstrip.noiseshare import NoiseShareError, device_of, parse_printed, report, shares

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
    result = subprocess.run([sys.executable, "-m", "gerstrip.noiseshare", str(path), "--count", "3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[0].startswith("# noise share x1.xpre.xm1 ")
    assert len(result.stdout.splitlines()) == 3


def test_command_line_without_input_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gerstrip.noiseshare", str(tmp_path / "missing.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "noiseshare: error" in result.stderr
