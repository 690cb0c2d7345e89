# Dark-rate tests

import math

import numpy as np
import pytest

from gerstrip.darkrate import DarkRateError, check, figures, main, moments, read_decision, read_spectrum, upcrossing_rate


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
    sigma_fc = sigma / volts_per_electron * 1.602176634e-4
    result = figures(frequency, density, volts_per_electron, 2 * sigma, nominal_fc=4 * sigma_fc)
    assert result["threshold_sigmas"] == pytest.approx(4)
    assert result["static_threshold_fc"] == pytest.approx(2 * sigma_fc)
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
    for name in ("decision_sigma_e", "zero_crossing_mhz", "dark_rate_khz"):
        assert f"\n{name} = " in printed


def test_main_fails_without_files(tmp_path):
    assert main(["--folder", str(tmp_path)]) == 1


def test_check_counts_a_flat_band(tmp_path):
    # 1 V of source per unit transfer, flat to 30 MHz, threshold at 3 sigma: Rice gives 30 MHz / sqrt(3) exp(-4.5)
    frequency, _ = flat_band(1.0, 3e7, points_per_decade=200)
    power = np.full_like(frequency, 1e-12)
    (tmp_path / "darkcheck_transfer.txt").write_text(
        "".join(f"{f:.10e} {p:.10e} {f:.10e} {p:.10e}\n" for f, p in zip(frequency, power)))
    sigma_volts = math.sqrt(1e-12 * 3e7)
    volts_per_electron = 1e-5
    threshold_fc = 3 * sigma_volts / volts_per_electron * 1.602176634e-4
    swing = volts_per_electron * 2.0 / 1.602176634e-4
    (tmp_path / "darkcheck_scale.txt").write_text(
        f"threshold_volts = 0.05\nsource_sigma = 1\nsense_2fc = {0.6 + swing} 0.6\nfirings = 7\nwindow_us = 100\n")
    result = check(tmp_path, threshold_fc)
    assert result["threshold_sigmas"] == pytest.approx(3, rel=1e-3)
    assert result["predicted"] == pytest.approx(3e7 / math.sqrt(3) * math.exp(-4.5) * 1e-4, rel=2e-3)
    assert result["firings"] == 7
