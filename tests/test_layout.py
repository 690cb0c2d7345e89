"""Layout scripts"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = sorted((ROOT / "layout").glob("gerstrip_*.py"))


def build(script, output):
    subprocess.run([sys.executable, str(script), str(output)], cwd=ROOT, check=True,
                   capture_output=True)
    return output.read_bytes()


@pytest.mark.parametrize("script", SCRIPTS, ids=[script.stem for script in SCRIPTS])
def test_two_builds_give_the_same_bytes(script, tmp_path):
    first = build(script, tmp_path / "first.gds")
    second = build(script, tmp_path / "second.gds")
    assert first == second


def test_the_timestamp_is_not_the_build_time(tmp_path):
    import gdstk

    data = build(ROOT / "layout" / "gerstrip_integrator1.py", tmp_path / "block.gds")

    # read the modification year of the BGNLIB record that follows the 6-byte HEADER
    assert data[8:10] == b"\x01\x02"
    assert int.from_bytes(data[10:12], "big") + 1900 == 2000
    assert gdstk.read_gds(str(tmp_path / "block.gds")).cells
