import numpy as np

from .checks import band_mask, complex_array, frequency_axis, positive_scalar, real_array, real_scalar, same_length
from .errors import InputError, UndecidedError
from .sparam import db20


def steps_db(freq, gains):
    """Step from each gain setting to the next, in dB, at every frequency.

    gains lists the complex gain of each setting from the highest down, each
    over freq. Row k of the result is setting k over setting k + 1.
    """
    freq = frequency_axis(freq)
    if len(gains) < 2:
        raise InputError(f"steps need at least two settings, got {len(gains)}")
    levels = []
    for index, gain in enumerate(gains):
        gain = complex_array(f"gains[{index}]", gain)
        same_length(freq=freq, gain=gain)
        levels.append(db20(gain))
    levels = np.array(levels)
    return levels[:-1] - levels[1:]


def step_error_db(steps, nominal):
    """Greatest distance of any step from its nominal size."""
    steps = real_array("steps", np.ravel(steps))
    nominal = positive_scalar("nominal", nominal)
    return float(np.max(np.abs(steps - nominal)))


def band_steps_db(freq, gains, f_lo, f_hi):
    freq = frequency_axis(freq)
    return steps_db(freq, gains)[:, band_mask(freq, f_lo, f_hi)]


def group_delay_s(freq, gain, f0):
    """-d(phase)/d(omega) at f0, from the two sweep points either side of it."""
    freq = frequency_axis(freq, min_size=3)
    gain = complex_array("gain", gain, min_size=3)
    same_length(freq=freq, gain=gain)
    f0 = real_scalar("f0", f0)
    tolerance = 1e-9 * abs(f0)
    below = np.flatnonzero(freq < f0 - tolerance)
    above = np.flatnonzero(freq > f0 + tolerance)
    if below.size == 0 or above.size == 0:
        raise UndecidedError(f"f0 = {f0:g} Hz needs a sweep point on either side")
    below, above = below[-1], above[0]
    turn = np.angle(gain[above] / gain[below])
    return float(-turn / (2.0 * np.pi * (freq[above] - freq[below])))


def largest_change(values):
    """Largest difference between any two of the values."""
    values = real_array("values", values, min_size=2)
    return float(np.max(values) - np.min(values))


def change_from_first_pct(values):
    """Greatest departure of any value from the first, in percent of the first."""
    values = real_array("values", values, min_size=2)
    if values[0] == 0.0:
        raise InputError("the first value is zero, so no relative change exists")
    return float(np.max(np.abs(values[1:] / values[0] - 1.0)) * 100.0)
