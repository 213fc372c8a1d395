import numpy as np

from .checks import band_mask, frequency_axis, positive_scalar, real_array, same_length
from .errors import InputError

BOLTZMANN = 1.380649e-23


def noise_factor(vn_in, r_source, t0=290.0):
    """Noise factor from ngspice's input-referred noise density.

    vn_in is the .noise input-referred density (V/sqrt(Hz)) at the source EMF,
    simulated with the source resistor made noiseless, so it holds the
    amplifier's own noise only.
    """
    scalar = np.ndim(vn_in) == 0
    density = real_array("vn_in", np.atleast_1d(vn_in))
    if np.any(density < 0.0):
        raise InputError("vn_in: a noise density cannot be negative")
    r_source = positive_scalar("r_source", r_source)
    t0 = positive_scalar("t0", t0)
    factor = 1.0 + density**2 / (4.0 * BOLTZMANN * t0 * r_source)
    return float(factor[0]) if scalar else factor


def noise_figure_db(vn_in, r_source, t0=290.0):
    return 10.0 * np.log10(noise_factor(vn_in, r_source, t0))


def band_max_nf_db(freq, vn_in, r_source, f_lo, f_hi, t0=290.0):
    freq = frequency_axis(freq)
    density = real_array("vn_in", vn_in)
    same_length(freq=freq, vn_in=density)
    mask = band_mask(freq, f_lo, f_hi)
    return float(np.max(noise_figure_db(density[mask], r_source, t0)))
