"""Common-mode loop gain and phase margin, from injections at a break or at two nets."""
import numpy as np

from pielo.runfiles import MeasurementError


def double_injection_loop_gain(tv, ti):
    """Return ratio T from the voltage and current injections at one break point.

    tv = -v(driver side)/v(load side) with the voltage injected, ti = -i(load side)/i(driver side)
    with the current injected. T = (tv*ti - 1)/(tv + ti + 2) is exact for a single loop whatever
    the impedances on either side, and positive at DC for negative feedback.
    """
    tv, ti = (np.asarray(value, dtype=complex) for value in (tv, ti))
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop_gain):
    """(margin in degrees, crossover in Hz) at the first fall of |T| through 1."""
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, below 1, so there is no loop")
    if loop_gain[0].real <= 0:
        raise MeasurementError(
            f"T has phase {np.degrees(np.angle(loop_gain[0])):.0f} deg at the lowest frequency, "
            f"not near 0, so the loop is not negative feedback (or the probe is reversed)")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasurementError("|T| never falls through 1 in the sweep")

    # The phase is unwrapped from the lowest frequency, where it is near 0.
    index = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(magnitude)
    fraction = log_magnitude[index - 1] / (log_magnitude[index - 1] - log_magnitude[index])
    crossover = 10 ** (log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1]))
    phase_at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + phase_at), float(crossover)


def ratio_loop_gain(node_over_cmc, cmc_over_node):
    """Loop gain of a common-mode loop from two injections, neither of which cuts it.

    node_over_cmc is the node's common mode over the CMFB's output line with a current into
    that line, cmc_over_node the reverse with a current into the node. Each ratio is one half
    of the loop, so T = -(product), positive at DC for negative feedback. It holds while each
    of the two nets is reached from the rest of the loop only through the other.
    """
    return -np.asarray(node_over_cmc, dtype=complex) * np.asarray(cmc_over_node, dtype=complex)
