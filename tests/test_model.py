# Channel model tests

import math

import numpy as np
import pytest

from gerstrip import model

# Reference "ABCD input impedance model", sections "ABCD input impedance model" and "Example of
# calculation": Ic 200 uA, RF 80 kOhm and Cf 120 fF, which the reference rounds to tau_f 10 ns and
# uses as 10 ns
EXAMPLE = model.Preamp(rf=80e3, tau_f=10e-9, kv=1654, tau_p0=53e-9)
TIMES = np.arange(1, 6001) * 10e-12


def reference_peak(index, sensor):
    def transform(s):
        return model.reference_shaper(s) * model.reference_currents(s, EXAMPLE, sensor)[index]
    return model.peak(TIMES, model.pulse_response(transform, TIMES))


def strip_peak(index, sensor=model.Sensor(), left=None, right=None):
    def transform(s):
        return (model.reference_shaper(s)
                * model.strip_currents(s, EXAMPLE, sensor, left=left, right=right)[..., index])
    return model.peak(TIMES, model.pulse_response(transform, TIMES))


def test_worked_example_open_channel():
    # An open channel takes all of the charge, so its response is the shaper's alone
    result = model.peak(TIMES, model.pulse_response(model.reference_shaper, TIMES))
    assert result.value == pytest.approx(0.313349, abs=5e-5)
    assert result.time * 1e9 == pytest.approx(19.4366, abs=0.01)


def test_worked_example_loaded_channel():
    result = reference_peak(0, model.Sensor())
    assert result.value == pytest.approx(0.34299, abs=5e-5)
    assert result.time * 1e9 == pytest.approx(23.7339, abs=0.01)


def test_worked_example_neighbour():
    result = reference_peak(1, model.Sensor())
    assert result.value == pytest.approx(0.0339311, abs=5e-6)
    assert result.time * 1e9 == pytest.approx(12.012, abs=0.01)


def test_node_equations_at_the_worked_example():
    hit = strip_peak(1)
    neighbour = strip_peak(0)
    assert hit.value == pytest.approx(0.329, abs=5e-4)
    assert hit.time * 1e9 == pytest.approx(23.7, abs=0.05)
    assert neighbour.value == pytest.approx(0.0296, abs=5e-5)
    assert neighbour.time * 1e9 == pytest.approx(13.4, abs=0.05)


def test_node_equations_keep_every_charge_in_the_strips():
    currents = model.strip_currents(np.array([1e-3 + 0j]), EXAMPLE, model.Sensor())
    assert np.sum(currents) == pytest.approx(1, abs=1e-6)


def test_unequal_neighbours_in_both_orders():
    weak = model.Preamp(rf=80e3, tau_f=10e-9, kv=400, tau_p0=53e-9)
    left_weak = strip_peak(0, left=weak), strip_peak(2, left=weak)
    right_weak = strip_peak(0, right=weak), strip_peak(2, right=weak)
    assert abs(left_weak[0].value) != pytest.approx(abs(left_weak[1].value), rel=1e-3)
    assert left_weak[0].value == pytest.approx(right_weak[1].value, rel=1e-9)
    assert left_weak[1].value == pytest.approx(right_weak[0].value, rel=1e-9)


def test_crosstalk_takes_the_larger_neighbour_in_both_orders():
    hit = model.Peak(0.5, 24e-9)
    small, large = model.Peak(0.01, 12e-9), model.Peak(-0.04, 14e-9)
    assert model.crosstalk(hit, small, large) == (pytest.approx(8.0), large)
    assert model.crosstalk(hit, large, small) == (pytest.approx(8.0), large)
    with pytest.raises(model.ModelError):
        model.crosstalk(model.Peak(0.0, 0.0), small, large)


def test_inverse_laplace_of_one_pole():
    tau = 4e-9
    times = np.array([1e-9, 4e-9, 20e-9])
    values = model.inverse_laplace(lambda s: 1 / (1 + s * tau), times)
    assert values == pytest.approx(np.exp(-times / tau) / tau, rel=1e-6)


def test_inverse_laplace_keeps_the_sign():
    times = np.array([2e-9, 8e-9])
    values = model.inverse_laplace(lambda s: -2 / s ** 2, times)
    assert values == pytest.approx(-2 * times, rel=1e-6)


def test_inverse_laplace_needs_positive_times():
    with pytest.raises(model.ModelError):
        model.inverse_laplace(lambda s: 1 / s, np.array([0.0, 1e-9]))


def test_convolved_pulse_keeps_the_charge():
    times = np.arange(1, 3001) * 10e-12
    pulse = np.interp(times, [1e-9, 2e-9], [1e9, 1e9], left=0, right=0)
    response = model.pulse_response(lambda s: 1 / s, times, pulse)
    assert response[-1] == pytest.approx(1, rel=2e-2)
    assert response[times < 0.95e-9] == pytest.approx(0, abs=1e-9)
    assert np.interp(1.5e-9, times, response) == pytest.approx(0.5, abs=2e-2)
    with pytest.raises(model.ModelError):
        model.pulse_response(lambda s: 1 / s, times, np.zeros_like(times))


def test_peak_finds_the_largest_excursion_of_either_sign():
    times = np.linspace(0, 10, 101)
    trace = np.sin(times) * np.exp(-times / 8)
    top = np.arctan(8)
    assert model.peak(times, trace).time == pytest.approx(top, abs=1e-3)
    result = model.peak(times, -2 * trace)
    assert result.value == pytest.approx(-2 * np.sin(top) * np.exp(-top / 8), rel=1e-4)


FREQUENCY = np.logspace(5, 9, 161)


def test_open_loop_fit_recovers_kv_and_tau():
    s = 2j * np.pi * FREQUENCY
    kv, tau = model.fit_open_loop(FREQUENCY, 155 / (1 + s * 4.6e-9))
    assert kv == pytest.approx(155, rel=1e-9)
    assert tau == pytest.approx(4.6e-9, rel=1e-9)


def test_open_loop_fit_uses_the_crosstalk_band_only():
    s = 2j * np.pi * FREQUENCY
    gain = 155 / (1 + s * 4.6e-9) * np.where(FREQUENCY < 1e6, 1.4, 1.0)
    kv, _ = model.fit_open_loop(FREQUENCY, gain)
    assert kv == pytest.approx(155, rel=1e-3)


def test_open_loop_fit_refuses_a_gain_of_the_wrong_sign():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(model.ModelError):
        model.fit_open_loop(FREQUENCY, -155 / (1 + s * 4.6e-9))


def test_fit_needs_points_in_the_band():
    with pytest.raises(model.ModelError):
        model.fit_open_loop(np.array([1e3, 1e4, 1e9]), np.array([100, 100, 1]))


def test_feedback_fit_recovers_rf_and_cf():
    s = 2j * np.pi * FREQUENCY
    rf, cf = model.fit_feedback(FREQUENCY, 40e3 / (1 + s * 40e3 * 250e-15))
    assert rf == pytest.approx(40e3, rel=1e-9)
    assert cf == pytest.approx(250e-15, rel=1e-9)


def test_pole_fit_recovers_the_integrators():
    s = 2j * np.pi * FREQUENCY
    transfer = 30 / ((1 + s * 10e-9) * (1 + s * 4e-9) ** 2)
    coefficients = model.fit_poles(FREQUENCY, transfer, 3, model.CROSSTALK_BAND_HZ)
    assert 1 / coefficients[0] == pytest.approx(30, rel=1e-6)
    assert np.sort(-1 / np.roots(coefficients[::-1]).real) == pytest.approx([4e-9, 4e-9, 10e-9],
                                                                          rel=1e-3)


def test_pole_fit_refuses_a_growing_response():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(model.ModelError):
        model.fit_poles(FREQUENCY, 30 / ((1 - s * 10e-9) * (1 + s * 4e-9)), 2,
                        model.CROSSTALK_BAND_HZ)


def test_noise_offset_and_trim_figures():
    assert model.enc_electrons(15.0e-3, 48e-3) == pytest.approx(1950.5, rel=1e-3)
    assert model.threshold_spread_fc(3.84e-3, 48e-3) == pytest.approx(0.08, rel=1e-9)
    assert model.trim_residual_fc(0.067) == pytest.approx(0.01934, rel=1e-3)
    assert model.trim_residual_fc(0.067, 0.02) == pytest.approx(0.02782, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.enc_electrons(15.0e-3, -48e-3)
    with pytest.raises(model.ModelError):
        model.trim_residual_fc(float("nan"))


def test_counting_loss_of_a_paralysable_counter():
    # 50 ns at 1 MHz loses 1 - exp(-0.05), and no rate loses nothing
    assert model.counting_loss(1e6, 50e-9) == pytest.approx(1 - math.exp(-0.05))
    assert model.counting_loss(0.0, 50e-9) == 0.0
    with pytest.raises(model.ModelError):
        model.counting_loss(-1.0, 50e-9)


def test_noise_counts_and_efficiency():
    assert model.noise_count_rate(1e7, 0.3, 0.0) == pytest.approx(1e7)
    assert model.noise_count_rate(1e7, 0.3, 1.2) == pytest.approx(1e7 * math.exp(-8))
    assert model.efficiency(2.0, 0.3, 2.0) == pytest.approx(0.5)
    assert model.efficiency(2.0, 0.3, 1.4) == pytest.approx(0.97725, abs=1e-5)
    with pytest.raises(model.ModelError):
        model.noise_count_rate(1e7, 0.0, 1.0)
