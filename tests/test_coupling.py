"""Coupling measurement on an extracted array"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from gerstrip.coupling import CouplingError, capacitors, channel_of, farads, local_name, measure

ROOT = Path(__file__).resolve().parents[1]

ARRAY = """* extracted array
.subckt gerstrip_array3 in_0 out_0 trim3_0 in_1 out_1 trim3_1 in_2 out_2 trim3_2 vdd vss
C0 out_0 in_1 0.004f
C1 xc1_sh2 xc2_sh1 0.30f
C2 xc0_xpre_hz in_1 0.05f
C3 trim3_1 xc1_sh2 0.002f
C4 xc1_sh2 vss 12.5f
C5 out_1 vdd 1.2f
C6 xc0_sh2 in_0 0.9f
C7 in_1 xc0_xpre_hz 0.01f
C8 out_2 xc2_xdisc_buffer 2.0f
C9 net_176_3_395_02 in_2 0.02f
C10 net_48_42_44_5 xc0_sh1 0.4f
.ends gerstrip_array3
"""


def test_units():
    assert farads("0.5f") == pytest.approx(0.5e-15)
    assert farads("3.976e-16") == pytest.approx(0.3976e-15)
    assert farads("12a") == pytest.approx(12e-18)
    with pytest.raises(CouplingError):
        farads("12q")
    with pytest.raises(CouplingError):
        farads("x")


def test_net_names():
    assert channel_of("in_1") == 1 and local_name("in_1") == "in"
    assert channel_of("xc2_sh2") == 2 and local_name("xc2_sh2") == "sh2"
    assert channel_of("trim3_0") == 0 and local_name("trim3_0") == "trim3"
    assert channel_of("xc0_xpre_hz") == 0 and local_name("xc0_xpre_hz") == "xpre_hz"
    assert channel_of("vss") is None
    assert channel_of("net_176_3_395_02") == 1 and channel_of("net_48_42_44_5") == 0
    assert channel_of("net_248_0_12_5") == 2


def test_known_largest_couplings():
    result = measure(ARRAY)
    assert result["cmos"][0] == pytest.approx(0.004)
    assert result["cmos"][1:] == ("out_0", "in_1")

    assert result["analog"][0] == pytest.approx(0.30)
    assert result["analog"][1:] == ("xc1_sh2", "xc2_sh1")
    assert result["resolution"] == pytest.approx(0.002)


def test_elements_between_one_pair_add_up():
    assert capacitors(ARRAY)[("in_1", "xc0_xpre_hz")] == pytest.approx(0.06)


def test_own_channel_analog_coupling_is_not_a_neighbour_row():
    # C6 couples sh2 to in inside channel 0 and is the largest, but belongs to no neighbour
    pairs = capacitors(ARRAY)
    assert pairs[("in_0", "xc0_sh2")] == pytest.approx(0.9)
    assert measure(ARRAY)["analog"][0] < 0.9


def test_largest_follows_the_values_both_ways():
    low_first = ARRAY.replace("C0 out_0 in_1 0.004f", "C0 out_0 in_1 0.001f")
    high_first = ARRAY.replace("C3 trim3_1 xc1_sh2 0.002f", "C3 trim3_1 xc1_sh2 0.008f")
    assert measure(low_first)["cmos"][1:] == ("trim3_1", "xc1_sh2")
    assert measure(high_first)["cmos"][1:] == ("trim3_1", "xc1_sh2")
    assert measure(ARRAY)["cmos"][1:] == ("out_0", "in_1")


def test_coarse_extraction_fails():
    coarse = "\n".join(line for line in ARRAY.splitlines()
                       if not line.startswith(("C0 ", "C3 ", "C7 ")))
    with pytest.raises(CouplingError, match="cannot resolve"):
        measure(coarse)


def test_netlist_without_coupling_fails():
    bare = ".subckt gerstrip_array3 in_0 vss\nC0 in_0 vss 1f\n.ends gerstrip_array3\n"
    with pytest.raises(CouplingError, match="no coupling"):
        measure(bare)


def test_missing_array_fails():
    with pytest.raises(CouplingError, match="no subcircuit"):
        measure(ARRAY.replace("gerstrip_array3", "other"))


def test_command_line(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(ARRAY)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, "-m", "gerstrip.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "coupling_cmos_ff = 0.004000" in result.stdout
    assert "coupling_analog_ff = 0.300000" in result.stdout

    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    result = subprocess.run([sys.executable, "-m", "gerstrip.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "coupling: error" in result.stderr


def test_unnamed_net_counts_for_its_channel():
    # C10 is inside channel 0 and C9 reaches channel 2 from channel 1, so only C9 is a neighbour's
    assert measure(ARRAY)["analog"][1:] == ("xc1_sh2", "xc2_sh1")
    larger = ARRAY.replace("C9 net_176_3_395_02 in_2 0.02f", "C9 net_176_3_395_02 in_2 0.45f")
    assert measure(larger)["analog"] == (pytest.approx(0.45), "net_176_3_395_02", "in_2")
