import numpy as np
import pytest

from measure.compression import input_compression_dbm
from measure.errors import InputError, UndecidedError

LEVELS = np.arange(-40.0, -4.0, 3.0)


def soft_limit(levels, gain_db, knee_dbm):
    """Gain of a cubic limiter whose 1 dB point is at knee_dbm (known answer)."""
    # g = g0 (1 - (p / p_k) * c) in amplitude, with c set so the knee falls 1 dB
    ratio = 10 ** ((levels - knee_dbm) / 10)
    return gain_db + 20 * np.log10(np.clip(1 - (1 - 10 ** (-1 / 20)) * ratio, 1e-6, None))


@pytest.mark.parametrize("knee", [-25.0, -18.5, -11.0])
def test_known_knee(knee):
    assert input_compression_dbm(LEVELS, soft_limit(LEVELS, 18.0, knee)) == pytest.approx(knee, abs=0.3)


def test_gain_level_does_not_move_the_knee():
    assert input_compression_dbm(LEVELS, soft_limit(LEVELS, -2.0, -20.0)) == pytest.approx(
        input_compression_dbm(LEVELS, soft_limit(LEVELS, 18.0, -20.0)), abs=1e-9)


def test_first_crossing_is_taken():
    gains = np.array([10.0, 10.0, 9.5, 8.5, 9.8, 7.0])
    assert input_compression_dbm([-30, -27, -24, -21, -18, -15], gains) == pytest.approx(-22.5)


def test_never_compressed_is_undecided():
    with pytest.raises(UndecidedError):
        input_compression_dbm(LEVELS, np.full(len(LEVELS), 12.0))


def test_compressed_from_the_start_is_undecided():
    with pytest.raises(UndecidedError):
        input_compression_dbm(LEVELS, soft_limit(LEVELS, 18.0, -39.0))


@pytest.mark.parametrize("levels, gains", [
    ([-30, -27], [10.0, 9.0]),
    ([-30, -27, -24], [10.0, 9.0]),
    ([-24, -27, -30], [10.0, 10.0, 8.0]),
    ([-30, -27, -24], [10.0, np.nan, 8.0]),
    (None, [10.0, 10.0, 8.0]),
])
def test_garbled_input_refused(levels, gains):
    with pytest.raises(InputError):
        input_compression_dbm(levels, gains)
