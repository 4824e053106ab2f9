import numpy as np
import pytest

from pielo.corner import pole_frequency
from pielo.runfiles import MeasurementError

FREQUENCY = np.logspace(6, 8, 401)


def biquad(f0, q, gain=1.0, excess_deg=0.0):
    s = 2j * np.pi * FREQUENCY
    w0 = 2 * np.pi * f0
    lag = np.exp(-1j * np.radians(excess_deg) * FREQUENCY / f0)
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2) * lag


# analytic biquads
@pytest.mark.parametrize("f0, q", [(25e6, 0.541), (25e6, 1.307), (22e6, 0.541), (28e6, 0.7)])
def test_pole_of_an_analytic_biquad(f0, q):
    assert pole_frequency(FREQUENCY, biquad(f0, q)) == pytest.approx(f0, rel=1e-3)


def test_inverted_output_gives_the_same_pole():
    assert pole_frequency(FREQUENCY, biquad(25e6, 0.541, gain=-1.0)) == pytest.approx(25e6, rel=1e-3)


def test_excess_phase_moves_the_pole_down():
    # 3.7 degrees of lag at f0 turns a Q of 0.541 about 6% early
    assert pole_frequency(FREQUENCY, biquad(25e6, 0.541, excess_deg=3.7)) == pytest.approx(23.5e6, rel=0.01)


# responses that give no pole
def test_flat_response_fails():
    with pytest.raises(MeasurementError, match="never turns 90 degrees"):
        pole_frequency(FREQUENCY, np.ones(FREQUENCY.size, dtype=complex))


def test_first_order_start_fails():
    start = 1j * np.ones(FREQUENCY.size)
    with pytest.raises(MeasurementError, match="too far from a DC value"):
        pole_frequency(FREQUENCY, start)
