import numpy as np
import pytest

from measure import InputError, UndecidedError
from measure.intercept import iip3_dbm, iip3_two_level_dbm, tone_amplitudes

F1 = 7.2e9
F2 = 7.3e9
WINDOW = 100e-9


def jittered_time(t_stop, step=1.35e-12, seed=11):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(t_stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.5 * step], t_stop)


def dbm_50_ohm(amplitude):
    return 10 * np.log10(amplitude**2 / (2 * 50.0) / 1e-3)


def cubic_record(a1, a3, amplitude, t_stop=WINDOW + 5e-9):
    t = jittered_time(t_stop)
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t + 1.0))
    return t, a1 * x - a3 * x**3


def tones(t, amplitudes):
    frequencies = (F1, F2, 2 * F1 - F2, 2 * F2 - F1)
    return sum(a * np.cos(2 * np.pi * f * t + 0.2 * k) for k, (a, f) in enumerate(zip(amplitudes, frequencies)))


@pytest.mark.parametrize("order", ["f1 below f2", "f1 above f2"])
def test_memoryless_cubic(order):
    a1, a3 = 10.0, 40.0 / 3.0
    amplitude = 1.0 / 30.0
    t, v = cubic_record(a1, a3, amplitude)
    f1, f2 = (F1, F2) if order == "f1 below f2" else (F2, F1)
    result = iip3_dbm(t, v, f1, f2, 5e-9, 5e-9 + WINDOW, dbm_50_ohm(amplitude))

    # a two-tone cubic gives the fundamental a1 A - 9/4 a3 A^3 and each IM3
    # tone 3/4 a3 A^3, exactly
    fundamental = a1 * amplitude - 2.25 * a3 * amplitude**3
    intermod = 0.75 * a3 * amplitude**3
    assert result == pytest.approx(dbm_50_ohm(amplitude) + 10 * np.log10(fundamental / intermod), abs=0.01)

    # the small-signal intercept, sqrt(4 a1 / (3 a3)) = 1 V or +10 dBm
    assert result == pytest.approx(dbm_50_ohm(np.sqrt(4 * a1 / (3 * a3))), abs=0.05)


@pytest.mark.parametrize(
    "amplitudes, expected",
    [
        # each side uses its own fundamental, so the pairing matters
        ((1.0, 0.5, 1e-3, 4e-4), 10 * np.log10(1.0 / 1e-3)),
        ((0.5, 1.0, 4e-4, 1e-3), 10 * np.log10(1.0 / 1e-3)),
        ((1.0, 1.0, 1e-3, 1e-2), 20.0),
        ((1.0, 1.0, 1e-2, 1e-3), 20.0),
    ],
)
def test_lower_side_wins(amplitudes, expected):
    t = jittered_time(WINDOW)
    result = iip3_dbm(t, tones(t, amplitudes), F1, F2, 0.0, WINDOW, -30.0)
    assert result == pytest.approx(-30.0 + expected, abs=0.01)


def test_non_coherent_window_raises():
    t, v = cubic_record(10.0, 40.0 / 3.0, 1.0 / 30.0)
    with pytest.raises(UndecidedError):
        iip3_dbm(t, v, F1, F2, 0.0, WINDOW + 0.5e-9, -20.0)


def test_im3_at_the_floor_raises():
    t, v = cubic_record(10.0, 0.0, 1.0 / 30.0)
    with pytest.raises(UndecidedError):
        iip3_dbm(t, v, F1, F2, 0.0, WINDOW, -20.0)


def test_window_outside_record_raises():
    t, v = cubic_record(10.0, 40.0 / 3.0, 1.0 / 30.0, t_stop=WINDOW)
    with pytest.raises(UndecidedError):
        iip3_dbm(t, v, F1, F2, 1e-9, WINDOW + 1e-9, -20.0)


def test_coarse_record_raises():
    t = np.linspace(0.0, WINDOW, 12001)
    with pytest.raises(UndecidedError):
        iip3_dbm(t, tones(t, (1.0, 1.0, 1e-3, 1e-3)), F1, F2, 0.0, WINDOW, -20.0)


@pytest.mark.parametrize("garble", ["nan", "length", "f2 beyond 2 f1", "equal tones", "p_in"])
def test_garbled_input_raises(garble):
    t, v = cubic_record(10.0, 40.0 / 3.0, 1.0 / 30.0)
    f1, f2, p_in = F1, F2, -20.0
    if garble == "nan":
        v[100] = np.nan
    elif garble == "length":
        v = v[:-3]
    elif garble == "f2 beyond 2 f1":
        f1, f2 = 1e9, 2.5e9
    elif garble == "equal tones":
        f2 = f1
    else:
        p_in = float("nan")
    with pytest.raises(InputError):
        iip3_dbm(t, v, f1, f2, 0.0, WINDOW, p_in)


def cubic_tones(a1, a3, amplitude):
    """Two-tone amplitudes of y = a1 x - a3 x^3, exact for equal tones of amplitude A."""
    fundamental = a1 * amplitude - 2.25 * a3 * amplitude**3
    intermod = 0.75 * a3 * amplitude**3
    return {"f1": fundamental, "f2": fundamental, "2f1-f2": intermod, "2f2-f1": intermod}


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_two_level_small_signal_cubic(order):
    # sqrt(4 a1 / (3 a3)) = 1 V, +10 dBm into 50 ohm
    a1, a3 = 10.0, 40.0 / 3.0
    levels = [(amplitude, cubic_tones(a1, a3, amplitude)) for amplitude in (1e-3, 1e-3 * 10 ** (5 / 20))]
    if order == "high first":
        levels.reverse()
    (amp_a, tones_a), (amp_b, tones_b) = levels
    result = iip3_two_level_dbm(dbm_50_ohm(amp_a), tones_a, dbm_50_ohm(amp_b), tones_b)
    assert result == pytest.approx(10.0, abs=0.02)


def test_two_level_from_records():
    a1, a3 = 10.0, 40.0 / 3.0
    found = []
    # 60 dB or less of IM3 rejection, well above the interpolation floor of the jittered record
    for amplitude in (1.0 / 30.0, 10 ** (5 / 20) / 30.0):
        t, v = cubic_record(a1, a3, amplitude)
        found.append((dbm_50_ohm(amplitude), tone_amplitudes(t, v, F1, F2, 5e-9, 5e-9 + WINDOW)))
    (p_a, tones_a), (p_b, tones_b) = found
    assert iip3_two_level_dbm(p_a, tones_a, p_b, tones_b) == pytest.approx(10.0, abs=0.15)


def test_two_level_lower_side_wins():
    low = {"f1": 1.0, "f2": 1.0, "2f1-f2": 1e-3, "2f2-f1": 1e-2}
    high = {key: value * (10 ** (5 / 20) if key in ("f1", "f2") else 10 ** (15 / 20)) for key, value in low.items()}
    # 2f2-f1 lies 40 dB under its fundamental and 2f1-f2 60 dB, so the intercepts are -25 and -15 dBm
    assert iip3_two_level_dbm(-45.0, low, -40.0, high) == pytest.approx(-25.0, abs=1e-6)
    assert iip3_two_level_dbm(-40.0, high, -45.0, low) == pytest.approx(-25.0, abs=1e-6)


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_two_level_refuses_compression(order):
    # tones near the intercept: the fundamental compresses and IM3 rises slower than 3:1
    a1, a3 = 10.0, 40.0 / 3.0
    levels = [(dbm_50_ohm(amplitude), cubic_tones(a1, a3, amplitude)) for amplitude in (0.25, 0.25 * 10 ** (5 / 20))]
    if order == "high first":
        levels.reverse()
    (p_a, tones_a), (p_b, tones_b) = levels
    with pytest.raises(UndecidedError):
        iip3_two_level_dbm(p_a, tones_a, p_b, tones_b)


def test_two_level_refuses_a_flat_im3():
    # an IM3 tone that does not move with the input is a floor, not a product
    low = {"f1": 1.0, "f2": 1.0, "2f1-f2": 1e-3, "2f2-f1": 1e-3}
    high = {"f1": 10 ** (5 / 20), "f2": 10 ** (5 / 20), "2f1-f2": 1e-3, "2f2-f1": 1e-3}
    with pytest.raises(UndecidedError):
        iip3_two_level_dbm(-45.0, low, -40.0, high)


@pytest.mark.parametrize("garble", ["missing tone", "zero", "nan level", "same level", "not a dict"])
def test_two_level_garbled_input_raises(garble):
    low = cubic_tones(10.0, 40.0 / 3.0, 1e-3)
    high = cubic_tones(10.0, 40.0 / 3.0, 1e-3 * 10 ** (5 / 20))
    p_low, p_high = dbm_50_ohm(1e-3), dbm_50_ohm(1e-3 * 10 ** (5 / 20))
    if garble == "missing tone":
        del high["2f2-f1"]
    elif garble == "zero":
        low["f1"] = 0.0
    elif garble == "nan level":
        p_low = float("nan")
    elif garble == "same level":
        p_high = p_low
    else:
        high = None
    with pytest.raises(InputError):
        iip3_two_level_dbm(p_low, low, p_high, high)
