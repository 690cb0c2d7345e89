# Dark-rate tests

import math

import numpy as np
import pytest

from gerstrip.darkrate import DarkRateError, figures, main, moments, read_decision, read_spectrum, upcrossing_rate


def flat_band(low, high, points_per_decade=400, level=1e-6):
    frequency = np.logspace(math.log10(low), math.log10(high), int(points_per_decade * math.log10(high / low)) + 1)
    return frequency, np.full_like(frequency, level)


def test_flat_band_moments():
    # a flat density from 1 Hz to 10 MHz: m0 = S B, m2 = S B^3 / 3, so the upcrossings run at B / sqrt(3)
    frequency, density = flat_band(1.0, 1e7)
    m0, m2 = moments(frequency, density)
    assert m0 == pytest.approx(1e-12 * 1e7, rel=1e-4)
    assert upcrossing_rate(m0, m2) == pytest.approx(1e7 / math.sqrt(3), rel=1e-4)


def test_figures_refer_to_charge():
    frequency, density = flat_band(1.0, 3e7)
    volts_per_electron = 1e-5
    sigma = math.sqrt(moments(frequency, density)[0])
    result = figures(frequency, density, volts_per_electron, 4 * sigma)
    assert result["threshold_sigmas"] == pytest.approx(4)
    assert result["decision_sigma_e"] == pytest.approx(sigma / volts_per_electron)
    assert result["zero_crossing_mhz"] == pytest.approx(2 * 30 / math.sqrt(3), rel=1e-3)
    assert result["dark_rate_khz"] == pytest.approx(3e7 / math.sqrt(3) * math.exp(-8) / 1e3, rel=1e-3)


def test_spectrum_must_rise_and_hold_noise():
    with pytest.raises(DarkRateError):
        moments([1.0, 3.0, 2.0], [1.0, 1.0, 1.0])
    with pytest.raises(DarkRateError):
        moments([1.0, 2.0, 3.0], [0.0, 0.0, 0.0])
    with pytest.raises(DarkRateError):
        moments([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0])


def test_readers_refuse_garbled_files(tmp_path):
    spectrum = tmp_path / "decision_noise.txt"
    spectrum.write_text(" 1.0e3 2.0e-7\n 2.0e3 oops\n")
    with pytest.raises(DarkRateError):
        read_spectrum(spectrum)
    decision = tmp_path / "decision.txt"
    decision.write_text("sense_per_electron = 7.8E-06\n")
    with pytest.raises(DarkRateError):
        read_decision(decision)
    decision.write_text("sense_per_electron = 7.8E-06\nthreshold_volts = 0.0368\nnoise = 1\n")
    with pytest.raises(DarkRateError):
        read_decision(decision)


def test_main_prints_figures(tmp_path, capsys):
    frequency, density = flat_band(1e3, 1e8, points_per_decade=20)
    (tmp_path / "decision_noise.txt").write_text(
        "".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))
    (tmp_path / "decision.txt").write_text("sense_per_electron = 7.82628E-06\nthreshold_volts = 0.03681\n")
    assert main(["--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ("decision_sigma_e", "zero_crossing_mhz", "threshold_fc", "dark_rate_khz"):
        assert f"\n{name} = " in printed


def test_main_fails_without_files(tmp_path):
    assert main(["--folder", str(tmp_path)]) == 1
