import numpy as np
import pytest

from pielo.corner import pole_frequency
from pielo.runfiles import MeasurementError

FREQUENCY = np.logspace(6, 8, 401)


def allpass(f0, q, gain=1.0, excess_deg=0.0):
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * f0
    lag = np.exp(-1j * np.radians(excess_deg) * FREQUENCY / f0)
    return gain * (s ** 2 - s * w0 / q + w0 ** 2) / (s ** 2 + s * w0 / q + w0 ** 2) * lag


# analytic all-passes
@pytest.mark.parametrize("f0, q", [(25e6, 0.765), (22e6, 0.765), (28e6, 0.765), (25e6, 1.2)])
def test_crossing_of_an_analytic_allpass(f0, q):
    assert pole_frequency(FREQUENCY, allpass(f0, q), turn=180.0) == pytest.approx(f0, rel=1e-3)


def test_inverted_output_gives_the_same_crossing():
    assert pole_frequency(FREQUENCY, allpass(25e6, 0.765, gain=-1.0), turn=180.0) == pytest.approx(25e6, rel=1e-3)


def test_lower_gain_gives_the_same_crossing():
    assert pole_frequency(FREQUENCY, allpass(25e6, 0.765, gain=0.9), turn=180.0) == pytest.approx(25e6, rel=1e-3)


def test_excess_phase_moves_the_crossing_down():
    # The all-pass's phase falls 4Q radians a unit of f/f0 at f0 (175 degrees at Q = 0.765), so
    # 5 degrees of lag there turns it about 2.7% early.
    assert pole_frequency(FREQUENCY, allpass(25e6, 0.765, excess_deg=5.0), turn=180.0) == pytest.approx(
        24.32e6, rel=0.002)


def test_the_low_pass_turn_is_still_the_default():
    assert pole_frequency(FREQUENCY, allpass(25e6, 0.765)) < 20e6


# responses that give no crossing
def test_a_first_order_allpass_fails():
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * 25e6
    with pytest.raises(MeasurementError, match="never turns 180 degrees"):
        pole_frequency(FREQUENCY, (w0 - s) / (w0 + s), turn=180.0)


def test_flat_response_fails():
    with pytest.raises(MeasurementError, match="never turns 180 degrees"):
        pole_frequency(FREQUENCY, np.ones(FREQUENCY.size, dtype=complex), turn=180.0)
