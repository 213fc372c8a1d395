import numpy as np

from .checks import (
    band_mask,
    complex_array,
    frequency_axis,
    real_scalar,
    same_length,
)
from .errors import InputError, UndecidedError


def db20(x):
    magnitude = np.abs(complex_array("x", np.atleast_1d(x)))
    if np.any(magnitude == 0.0):
        raise InputError("db20: zero magnitude has no value in dB")
    result = 20.0 * np.log10(magnitude)
    return float(result[0]) if np.ndim(x) == 0 else result


def _band_db(freq, s, f_lo, f_hi):
    freq = frequency_axis(freq)
    s = complex_array("s", s)
    same_length(freq=freq, s=s)
    return db20(s[band_mask(freq, f_lo, f_hi)])


def band_min_db(freq, s, f_lo, f_hi):
    return float(np.min(_band_db(freq, s, f_lo, f_hi)))


def band_max_db(freq, s, f_lo, f_hi):
    return float(np.max(_band_db(freq, s, f_lo, f_hi)))


def value_at(freq, s, f0):
    freq = frequency_axis(freq, min_size=2)
    s = complex_array("s", s, min_size=2)
    same_length(freq=freq, s=s)
    f0 = real_scalar("f0", f0)
    if not freq[0] <= f0 <= freq[-1]:
        raise UndecidedError(
            f"f0 = {f0:g} Hz lies outside the data {freq[0]:g} .. {freq[-1]:g} Hz"
        )
    return complex(np.interp(f0, freq, s.real) + 1j * np.interp(f0, freq, s.imag))


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from port 1.

    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) with
    Delta = S11 S22 - S12 S21. The two-port is unconditionally stable when
    mu > 1.
    """
    scalar = all(np.ndim(value) == 0 for value in (s11, s12, s21, s22))
    s11, s12, s21, s22 = (
        complex_array(name, np.atleast_1d(value))
        for name, value in (("s11", s11), ("s12", s12), ("s21", s21), ("s22", s22))
    )
    same_length(s11=s11, s12=s12, s21=s21, s22=s22)

    delta = s11 * s22 - s12 * s21
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(denominator == 0.0):
        raise UndecidedError("mu: zero denominator (no transmission and S22 = Delta conj(S11))")
    result = (1.0 - np.abs(s11) ** 2) / denominator
    return float(result[0]) if scalar else result
