import numpy as np
import pytest

from measure import InputError, UndecidedError
from measure.noise import BOLTZMANN, band_max_nf_db, noise_factor, noise_figure_db

R_SOURCE = 50.0
THERMAL = np.sqrt(4.0 * BOLTZMANN * 290.0 * R_SOURCE)


def test_amplifier_as_noisy_as_the_source_is_3_db():
    assert noise_factor(THERMAL, R_SOURCE) == pytest.approx(2.0)
    assert noise_figure_db(THERMAL, R_SOURCE) == pytest.approx(3.0103, abs=1e-4)


def test_noiseless_amplifier_is_0_db():
    assert noise_figure_db(0.0, R_SOURCE) == 0.0


def test_source_resistance_scales_the_reference():
    # the same density against 200 ohm is a quarter of the excess noise
    assert noise_factor(THERMAL, 4 * R_SOURCE) == pytest.approx(1.25)


@pytest.mark.parametrize("worst_first", [True, False])
def test_band_max_in_both_orders(worst_first):
    freq = np.array([5e9, 6e9, 7e9, 8e9, 9e9])
    inside = [THERMAL * 2, THERMAL, THERMAL / 2]
    if not worst_first:
        inside.reverse()
    density = np.array([THERMAL * 10] + inside + [THERMAL * 10])
    assert band_max_nf_db(freq, density, R_SOURCE, 6e9, 8e9) == pytest.approx(10 * np.log10(5.0))


@pytest.mark.parametrize(
    "vn_in, r_source",
    [(-1e-9, 50.0), (np.nan, 50.0), (1e-9, 0.0), (1e-9, -50.0), (1e-9 + 1e-10j, 50.0), (None, 50.0)],
)
def test_noise_factor_refuses(vn_in, r_source):
    with pytest.raises(InputError):
        noise_factor(vn_in, r_source)


def test_band_too_narrow():
    freq = np.array([5e9, 6e9, 7e9, 8e9, 9e9])
    with pytest.raises(UndecidedError):
        band_max_nf_db(freq, np.full(5, THERMAL), R_SOURCE, 6.1e9, 7.9e9)
