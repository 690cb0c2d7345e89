"""Wire loads of the channel's nets from the macro's extraction"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from wireloads import wire_loads  # noqa: E402

SCHEMATIC = """* channel
.subckt gerstrip_channel in out vdd vss
Xa in mid vdd vss block_a
Xb mid out vdd vss block_b
.ends gerstrip_channel
"""

BLOCK_A = """* block a
.subckt block_a x y vdd vss
C0 y vss 2f
C1 x y 0.5f
.ends block_a
"""

BLOCK_B = """* block b
.subckt block_b p q vdd vss
C0 p vss 3f
.ends block_b
"""

# the blocks' own 2 + 0.5 + 3 fF on mid, and 4 fF of wire and 0.25 fF of coupling to out
MACRO = """* macro
.subckt gerstrip_channel in out vdd vss
C0 mid vss 5f
C1 in mid 0.5f
C2 mid vss 4f
C3 mid out 0.25f
.ends gerstrip_channel
"""


def loads(macro=MACRO):
    return wire_loads(macro, {"block_a": BLOCK_A, "block_b": BLOCK_B}, SCHEMATIC)


def test_wire_is_macro_less_blocks():
    result = loads()
    assert result["mid"] == pytest.approx(4.25)
    assert result["in"] == pytest.approx(0.0)
    assert result["out"] == pytest.approx(0.25)


def test_blocks_are_told_apart_by_port_order():
    swapped = SCHEMATIC.replace("Xa in mid vdd vss block_a", "Xa mid in vdd vss block_a")
    result = wire_loads(MACRO, {"block_a": BLOCK_A, "block_b": BLOCK_B}, swapped)
    assert result["in"] == pytest.approx(0.5 - 2.5)
    assert result["mid"] == pytest.approx(9.75 - 3.5)


def test_missing_macro_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        loads(MACRO.replace("gerstrip_channel", "other"))


def test_short_capacitor_line_fails():
    with pytest.raises(ValueError, match="short capacitor"):
        loads(MACRO.replace("C2 mid vss 4f", "C2 mid vss"))


def test_missing_folder_fails(tmp_path):
    print("run tools/wireloads.py on an empty folder")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "wireloads.py"), str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
