import numbers

import numpy as np

from .errors import InputError, UndecidedError


def _as_array(name, values, dtype):
    if values is None:
        raise InputError(f"{name}: no data")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise InputError(f"{name}: not numeric ({error})") from None
    if array.dtype.kind not in "biufc":
        raise InputError(f"{name}: not numeric (dtype {array.dtype})")
    if dtype is float and array.dtype.kind == "c":
        raise InputError(f"{name}: complex data where real values are expected")
    return array.astype(dtype)


def _vector(name, values, dtype, min_size):
    array = _as_array(name, values, dtype)
    if array.ndim != 1:
        raise InputError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < min_size:
        raise InputError(f"{name}: {array.size} points, at least {min_size} needed")
    if not np.all(np.isfinite(array)):
        raise InputError(f"{name}: contains NaN or inf")
    return array


def real_array(name, values, min_size=1):
    return _vector(name, values, float, min_size)


def complex_array(name, values, min_size=1):
    return _vector(name, values, complex, min_size)


def real_scalar(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise InputError(f"{name}: expected a real number, got {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise InputError(f"{name}: {value} is not finite")
    return value


def positive_scalar(name, value):
    value = real_scalar(name, value)
    if value <= 0.0:
        raise InputError(f"{name}: {value} must be positive")
    return value


def same_length(**arrays):
    sizes = {name: len(array) for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise InputError(f"length mismatch: {sizes}")


def strictly_increasing(name, array):
    if np.any(np.diff(array) <= 0.0):
        raise InputError(f"{name}: not strictly increasing")


def envelope_pair(t_name, t, amp_name, amp):
    """Time and amplitude of an envelope: equal lengths, time increasing, no negative amplitude."""
    t = real_array(t_name, t, min_size=2)
    amp = real_array(amp_name, amp, min_size=2)
    same_length(**{t_name: t, amp_name: amp})
    strictly_increasing(t_name, t)
    if np.any(amp < 0.0):
        raise InputError(f"{amp_name}: amplitudes cannot be negative")
    return t, amp


def band_mask(freq, f_lo, f_hi, min_points=3):
    f_lo = real_scalar("f_lo", f_lo)
    f_hi = real_scalar("f_hi", f_hi)
    if not f_lo < f_hi:
        raise InputError(f"band {f_lo:g} .. {f_hi:g}: f_lo must be below f_hi")
    if f_lo < freq[0] or f_hi > freq[-1]:
        raise UndecidedError(
            f"band {f_lo:g} .. {f_hi:g} Hz lies outside the data "
            f"{freq[0]:g} .. {freq[-1]:g} Hz"
        )
    mask = (freq >= f_lo) & (freq <= f_hi)
    count = int(np.count_nonzero(mask))
    if count < min_points:
        raise UndecidedError(
            f"band {f_lo:g} .. {f_hi:g} Hz holds {count} points, "
            f"at least {min_points} needed"
        )
    return mask


def frequency_axis(freq, min_size=1):
    freq = real_array("freq", freq, min_size)
    if freq[0] <= 0.0:
        raise InputError("freq: frequencies must be positive")
    strictly_increasing("freq", freq)
    return freq
