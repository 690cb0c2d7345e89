"""Threshold DAC bench measurements"""

import math
from pathlib import Path

import pytest

from gerstrip.thrdac import (DacError, bench, control, copy_currents, figures, mean_by_code, monotonic_errors,
                             noise_bandwidth, read_table, spread_pct, worst_dnl)

CASES = Path(__file__).parent / "cases"


def test_sweep_file_is_read_by_column():
    columns = read_table(CASES / "thrdac_codes.dat")
    currents = copy_currents(columns, copies=2, codes=4)
    assert currents[0] == [7e-11, 4.1e-08, 8.3e-08, 1.24e-07]
    assert currents[1][3] == 1.26e-07


def test_short_sweep_or_missing_copy_fails(tmp_path):
    columns = read_table(CASES / "thrdac_codes.dat")
    with pytest.raises(DacError, match="codes 0 to 4"):
        copy_currents(columns, copies=2, codes=5)
    with pytest.raises(DacError, match="copy 2"):
        copy_currents(columns, copies=3, codes=4)


def test_ragged_empty_or_nan_files_fail(tmp_path):
    ragged = tmp_path / "ragged.dat"
    ragged.write_text(" v-sweep i(vsense0)\n 0 1e-9\n 1\n")
    with pytest.raises(DacError, match="row"):
        read_table(ragged)
    empty = tmp_path / "empty.dat"
    empty.write_text(" v-sweep i(vsense0)\n")
    with pytest.raises(DacError, match="no data"):
        read_table(empty)
    nan = tmp_path / "nan.dat"
    nan.write_text(" v-sweep i(vsense0)\n 0 nan\n")
    with pytest.raises(DacError, match="finite"):
        read_table(nan)
    with pytest.raises(OSError):
        read_table(tmp_path / "missing.dat")


def test_every_falling_step_of_every_copy_counts():
    assert monotonic_errors([[0, 1, 2, 3], [0, 1, 2, 3]]) == 0
    assert monotonic_errors([[0, 1, 2, 3], [0, 2, 1, 3]]) == 1
    assert monotonic_errors([[0, 1, 0.5, 0.2], [0, 2, 1, 3]]) == 3
    # A step that stays level is not a fall
    assert monotonic_errors([[0, 1, 1, 2]]) == 0


def test_spread_is_sample_deviation_over_mean():
    assert spread_pct([9, 10, 11]) == pytest.approx(10)
    assert spread_pct([10, 10, 10]) == 0


def test_dnl_takes_its_lsb_from_the_end_points():
    assert worst_dnl([0, 1, 2, 3]) == pytest.approx(0)
    # steps of 0.5, 1.5 and 1 against an LSB of 1
    assert worst_dnl([0, 0.5, 2, 3]) == pytest.approx(0.5)
    with pytest.raises(DacError):
        worst_dnl([1, 1, 1])


def test_single_pole_noise_bandwidth_is_a_quarter_turn_of_its_pole():
    pole = 1e3
    frequency = [10 * 10 ** (index / 40) for index in range(6 * 40 + 1)]
    gain = [5 / math.sqrt(1 + (f / pole) ** 2) for f in frequency]
    assert noise_bandwidth(frequency, gain) == pytest.approx(math.pi / 2 * pole, rel=0.02)


def test_bandwidth_needs_a_response_that_has_fallen():
    with pytest.raises(DacError, match="40 dB"):
        noise_bandwidth([10, 1e3, 1e5], [1, 0.5, 0.1])
    with pytest.raises(DacError):
        noise_bandwidth([10], [1])
    line = read_table(CASES / "thrdac_line.dat")
    assert noise_bandwidth(line["frequency"], line["line"]) > 0


def test_figures_of_a_small_sweep():
    currents = copy_currents(read_table(CASES / "thrdac_codes.dat"), copies=2, codes=4)
    found = figures(currents, [10, 1e3, 1e6], [1, 0.9, 0.001])
    assert found["full_scale_ua"] == pytest.approx(0.125)
    assert found["monotonic_errors"] == 0
    assert found["copy_spread_pct"] == pytest.approx(spread_pct([1.24e-07, 1.26e-07]))
    # the spread as a threshold at the top code, 10.6 uA at 0.386 fC/uA
    assert found["copy_spread_fc"] == pytest.approx(found["copy_spread_pct"] / 100 * 10.6 * 0.386)
    assert mean_by_code(currents)[1] == pytest.approx(4.15e-08)
    assert found["zero_code_na"] == pytest.approx(0.07)


def test_deck_sweeps_every_code_and_probes_every_copy():
    text = bench(copies=3) + control(copies=3)
    assert "dc vcode 0 255 1" in text
    assert "wrdata codes.dat i(vsense0) i(vsense1) i(vsense2)" in text
    assert "ithr0 ithr1 ithr2 vdd 0 gerstrip_thrdac" in text
    assert text.count("sky130_fd_pr__nfet_01v8 w=5 l=1") == 3
    # bit 7 is high from code 128 on, bit 0 on odd codes
    assert "floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256)" in text
    assert "floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)" in text
