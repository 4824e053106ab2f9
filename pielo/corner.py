"""Low-band -3 dB corner frequency, and a biquad's pole frequency from its phase."""
import numpy as np

from pielo.residue import gain_db
from pielo.runfiles import MeasurementError

DROP_DB = 3.0


def falling_crossing(frequency, values, level):
    """Frequency of the first point under level, interpolated on a log axis from the point before,
    or None where values never fall under it after the first point."""
    under = np.nonzero(values < level)[0]
    if not len(under) or under[0] == 0:
        return None
    index = int(under[0])
    log_frequency = np.log10(frequency)
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(10 ** (log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])))


def corner_frequency(frequency, vin_mag, lo_mag):
    """First downward crossing of the gain 3 dB below its value at the lowest frequency, in Hz."""
    gain = gain_db(frequency, lo_mag, vin_mag)
    crossing = falling_crossing(frequency, gain, gain[0] - DROP_DB)
    if crossing is None:
        raise MeasurementError(
            f"low band never falls 3 dB below its {gain[0]:.2f} dB at {frequency[0]:.4g} Hz in the sweep")
    return crossing


def pole_frequency(frequency, response, turn=90.0):
    """Where a second-order section's phase has turned from its DC value, in Hz: 90 degrees for a
    low-pass, 180 for an all-pass.

    The DC phase is the multiple of 180 degrees nearest the phase at the lowest frequency, which
    must lie within 30 degrees of it.
    """
    phase = np.degrees(np.unwrap(np.angle(response)))
    dc_phase = 180.0 * round(phase[0] / 180.0)
    if abs(phase[0] - dc_phase) > 30.0:
        raise MeasurementError(
            f"phase at {frequency[0]:.4g} Hz is {phase[0]:.1f} degrees, too far from a DC value to start from")
    crossing = falling_crossing(frequency, phase, dc_phase - turn)
    if crossing is None:
        raise MeasurementError(f"phase never turns {turn:g} degrees from its DC value {dc_phase:.0f} in the sweep")
    return crossing
