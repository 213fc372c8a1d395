import numpy as np

from .checks import positive_scalar, real_array, same_length, strictly_increasing
from .errors import UndecidedError

# the two lowest levels must agree this closely for the first to be small-signal
LINEAR_DB = 0.2


def input_compression_dbm(levels_dbm, gains_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its small-signal value.

    levels_dbm are the available input powers, rising, and gains_db the gain at each. The
    small-signal gain is that of the lowest level, which must agree with the next within
    LINEAR_DB. The level is interpolated between the last point above the drop and the first
    below it.
    """
    levels = real_array("levels_dbm", levels_dbm, min_size=3)
    gains = real_array("gains_db", gains_db, min_size=3)
    same_length(levels_dbm=levels, gains_db=gains)
    strictly_increasing("levels_dbm", levels)
    drop_db = positive_scalar("drop_db", drop_db)

    if abs(gains[1] - gains[0]) > LINEAR_DB:
        raise UndecidedError(
            f"gain moves {gains[1] - gains[0]:+.2f} dB between the two lowest levels, "
            f"so {levels[0]:g} dBm is not small-signal"
        )
    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if below.size == 0:
        raise UndecidedError(f"the gain never falls {drop_db:g} dB by {levels[-1]:g} dBm")
    last = int(below[0])
    fraction = (gains[last - 1] - target) / (gains[last - 1] - gains[last])
    return float(levels[last - 1] + fraction * (levels[last] - levels[last - 1]))
