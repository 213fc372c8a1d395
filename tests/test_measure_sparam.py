import numpy as np
import pytest

from measure import InputError, UndecidedError
from measure.sparam import band_max_db, band_min_db, db20, mu, value_at

FREQ = np.array([5e9, 6e9, 7e9, 8e9, 9e9])


def test_db20():
    assert db20(10.0) == pytest.approx(20.0)
    assert db20(0.5j) == pytest.approx(-6.0206, abs=1e-4)
    np.testing.assert_allclose(db20(np.array([1.0, -0.1])), [0.0, -20.0])


@pytest.mark.parametrize("value", [0.0, np.nan, np.inf, "3", None])
def test_db20_refuses(value):
    with pytest.raises(InputError):
        db20(value)


@pytest.mark.parametrize("low_first", [True, False])
def test_band_extremes_in_both_orders(low_first):
    inside = [2.0, 4.0, 3.0] if low_first else [4.0, 3.0, 2.0]
    s = np.array([100.0] + inside + [0.01])
    assert band_min_db(FREQ, s, 6e9, 8e9) == pytest.approx(20 * np.log10(2.0))
    assert band_max_db(FREQ, s, 6e9, 8e9) == pytest.approx(20 * np.log10(4.0))


def test_band_needs_three_points():
    with pytest.raises(UndecidedError):
        band_min_db(FREQ, np.ones(5), 6e9, 7.5e9)


@pytest.mark.parametrize("f_lo, f_hi", [(4e9, 8e9), (6e9, 9.5e9), (10e9, 12e9)])
def test_band_outside_data(f_lo, f_hi):
    with pytest.raises(UndecidedError):
        band_max_db(FREQ, np.ones(5), f_lo, f_hi)


@pytest.mark.parametrize(
    "freq, s",
    [
        (FREQ, np.ones(4)),
        (FREQ[::-1], np.ones(5)),
        (FREQ, [1, 1, np.nan, 1, 1]),
        ([], []),
        (FREQ, ["a"] * 5),
    ],
)
def test_band_garbled_input(freq, s):
    with pytest.raises(InputError):
        band_min_db(freq, s, 6e9, 8e9)


def test_value_at_interpolates_complex():
    s = np.array([0, 1 + 1j, 3 - 1j, 0, 0])
    assert value_at(FREQ, s, 6.5e9) == pytest.approx(2.0 + 0.0j)
    assert value_at(FREQ, s, 6.25e9) == pytest.approx(1.5 + 0.5j)
    assert value_at(FREQ, s, 9e9) == 0


@pytest.mark.parametrize("f0", [4.9e9, 9.1e9])
def test_value_at_outside_data(f0):
    with pytest.raises(UndecidedError):
        value_at(FREQ, np.ones(5), f0)


def test_mu_of_series_shunt_attenuator():
    # 50 ohm in series, then 50 ohm to ground, in a 50 ohm system
    # ABCD = [[2, 1], [1, 1]] normalised, so S11 = 1/5, S21 = S12 = 2/5,
    # S22 = -1/5 and Delta = -1/5
    # mu = (24/25) / (|-1/5 + 1/25| + 4/25) = 3
    assert mu(0.2, 0.4, 0.4, -0.2) == pytest.approx(3.0)


def test_mu_of_matched_pi_attenuator():
    # 6 dB matched pad: S11 = S22 = 0, S21 = S12 = 1/2, mu = 1 / (1/4) = 4
    assert mu(0.0, 0.5, 0.5, 0.0) == pytest.approx(4.0)


def test_mu_of_series_reactance_into_shunt_resistor():
    # +50j ohm in series, then 25 ohm to ground: ABCD = [[1+2j, 1j], [2, 1]]
    # normalised, d = 4+3j, S11 = (-2+3j)/d, S22 = (-2-1j)/d, S21 = S12 = 2/d
    # S22 - Delta conj(S11) = -8/25 and |S12 S21| = 4/25, so mu = (12/25) / (12/25)
    # a source of -50j ohm tunes the reactance out and shorts the output
    d = 4 + 3j
    assert mu((-2 + 3j) / d, 2 / d, 2 / d, (-2 - 1j) / d) == pytest.approx(1.0)


def test_mu_of_negative_resistance_port():
    # -100 ohm shunt across a through line, y = -1/2 normalised
    # S11 = S22 = -y/(2+y) = 1/3, S21 = S12 = 2/(2+y) = 4/3, Delta = -5/3
    # mu = (8/9) / (|1/3 + 5/9| + 16/9) = 1/3
    assert mu(1 / 3, 4 / 3, 4 / 3, 1 / 3) == pytest.approx(1 / 3)


def test_mu_over_frequency():
    result = mu([0.2, 1 / 3], [0.4, 4 / 3], [0.4, 4 / 3], [-0.2, 1 / 3])
    np.testing.assert_allclose(result, [3.0, 1 / 3])


def test_mu_refuses():
    with pytest.raises(InputError):
        mu([0.2, 0.2], [0.4], [0.4], [0.2])
    with pytest.raises(InputError):
        mu(np.nan, 0.4, 0.4, 0.2)
    with pytest.raises(UndecidedError):
        mu(0.0, 0.0, 0.0, 0.0)
