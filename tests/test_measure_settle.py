import numpy as np
import pytest

from measure import InputError, UndecidedError
from measure.settle import settle_time, tone_envelope, transducer_gain_db

F0 = 1e9
AMP_REF = 0.1


def jittered_time(t_stop, points_per_period=100, seed=7):
    rng = np.random.default_rng(seed)
    nominal = 1.0 / (F0 * points_per_period)
    steps = nominal * rng.uniform(0.5, 1.5, int(t_stop / nominal) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop - 0.5 * nominal], t_stop)


def tone(t, envelope, offset=0.0):
    return offset + envelope * np.sin(2 * np.pi * F0 * t + 0.3)


def recovering_envelope(t):
    # off until 20 ns, up to 2 dB low at 100 ns, then a 300 ns exponential
    # recovery of the bias error towards AMP_REF
    ns = t * 1e9
    error_db = 2.0 * np.exp(-(ns - 100.0) / 300.0)
    settled = AMP_REF * 10 ** (-error_db / 20)
    rising = AMP_REF * 10 ** (-2.0 / 20) * (ns - 20.0) / 80.0
    return np.where(ns < 20.0, 0.0, np.where(ns < 100.0, rising, settled))


# tone_envelope

def test_envelope_of_steady_tone_rejects_offset():
    t = jittered_time(50e-9)
    centres, amplitudes = tone_envelope(t, tone(t, 0.3, offset=0.6), F0, 5e-9, 45e-9)
    assert len(centres) == 40
    assert centres[0] == pytest.approx(5.5e-9)
    np.testing.assert_allclose(amplitudes, 0.3, rtol=2e-3)


def test_envelope_refuses_short_window():
    t = jittered_time(10e-9)
    with pytest.raises(UndecidedError):
        tone_envelope(t, tone(t, 0.3), F0, 2e-9, 2.9e-9)


def test_envelope_refuses_window_outside_record():
    t = jittered_time(10e-9)
    with pytest.raises(UndecidedError):
        tone_envelope(t, tone(t, 0.3), F0, 2e-9, 12e-9)


def test_envelope_refuses_coarse_record():
    t = np.linspace(0, 10e-9, 181)
    with pytest.raises(UndecidedError):
        tone_envelope(t, tone(t, 0.3), F0, 0.0, 10e-9)


@pytest.mark.parametrize("garble", ["nan", "reversed", "short", "none"])
def test_envelope_refuses_garbled_record(garble):
    t = jittered_time(10e-9)
    v = tone(t, 0.3)
    if garble == "nan":
        v[5] = np.nan
    elif garble == "reversed":
        t = t[::-1]
    elif garble == "short":
        v = v[:-1]
    else:
        v = None
    with pytest.raises(InputError):
        tone_envelope(t, v, F0, 0.0, 5e-9)


# settle_time on the recovering tone

@pytest.mark.parametrize("t_stop", [600e-9, 400e-9])
def test_slow_recovery_is_judged_against_the_reference(t_stop):
    t = jittered_time(t_stop)
    centres, amplitudes = tone_envelope(t, tone(t, recovering_envelope(t)), F0, 0.0, t_stop)
    result = settle_time(centres, amplitudes, AMP_REF, 0.0, 1.0, hold=50e-9)
    # e(t) = 1 dB at 100 ns + 300 ns ln 2
    assert result == pytest.approx(100e-9 + 300e-9 * np.log(2.0), abs=2e-9)


def test_recovery_still_outside_at_the_end_is_undecided():
    t = jittered_time(250e-9)
    centres, amplitudes = tone_envelope(t, tone(t, recovering_envelope(t)), F0, 0.0, 250e-9)
    with pytest.raises(UndecidedError):
        settle_time(centres, amplitudes, AMP_REF, 0.0, 1.0, hold=50e-9)


def test_clean_step():
    t = jittered_time(200e-9)
    envelope = np.where(t < 50.3e-9, 0.0, AMP_REF)
    centres, amplitudes = tone_envelope(t, tone(t, envelope), F0, 0.0, 200e-9)
    result = settle_time(centres, amplitudes, AMP_REF, 0.0, hold=50e-9)
    assert 50.3e-9 <= result <= 51.3e-9


# settle_time on typed-in envelopes

TIMES = np.arange(10.0)


@pytest.mark.parametrize(
    "last_excursion, expected",
    [
        (0.7, 4.0 + (10 ** (-1 / 20) - 0.7) / 0.3),
        (1.5, 4.0 + (10 ** (1 / 20) - 1.5) / -0.5),
    ],
)
def test_ringing_last_entry_wins(last_excursion, expected):
    amplitudes = np.array([0.0, 1.0, 1.5, 1.0, last_excursion, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settle_time(TIMES, amplitudes, 1.0, 0.0, hold=3.0) == pytest.approx(expected)


def test_event_offset_is_subtracted():
    amplitudes = np.array([0.0, 1.0, 1.5, 1.0, 0.7, 1.0, 1.0, 1.0, 1.0, 1.0])
    expected = 4.0 + (10 ** (-1 / 20) - 0.7) / 0.3 - 2.0
    assert settle_time(TIMES, amplitudes, 1.0, 2.0, hold=3.0) == pytest.approx(expected)


def test_tolerance_widens_the_band():
    amplitudes = np.array([0.0, 1.0, 2.0, 1.0, 0.7, 1.0, 1.0, 1.0, 1.0, 1.0])
    # 0.7 is inside +/- 4 dB and 2.0 is not, so the entry follows t = 2
    expected = 2.0 + (10 ** (4 / 20) - 2.0) / -1.0
    assert settle_time(TIMES, amplitudes, 1.0, 0.0, 4.0, hold=3.0) == pytest.approx(expected)


@pytest.mark.parametrize(
    "amplitudes",
    [
        [0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 0.8],
        [0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.2, 1.0, 1.0],
        [0.0] * 10,
        [1.0] * 10,
    ],
)
def test_undecided_envelopes(amplitudes):
    with pytest.raises(UndecidedError):
        settle_time(TIMES, np.array(amplitudes), 1.0, 0.0, hold=3.0)


def test_record_too_short_for_hold():
    amplitudes = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(UndecidedError):
        settle_time(TIMES, amplitudes, 1.0, 7.0, hold=3.0)


@pytest.mark.parametrize(
    "t_env, amp_env, amp_ref",
    [
        (TIMES, np.array([0.0, np.nan] + [1.0] * 8), 1.0),
        (TIMES, np.ones(9), 1.0),
        (TIMES, None, 1.0),
        (TIMES, np.ones(10), np.nan),
        (TIMES, np.ones(10), 0.0),
        (TIMES[::-1], np.ones(10), 1.0),
        (TIMES, -np.ones(10), 1.0),
    ],
)
def test_settle_refuses_garbled_input(t_env, amp_env, amp_ref):
    with pytest.raises(InputError):
        settle_time(t_env, amp_env, amp_ref, 0.0, hold=3.0)


# transducer gain

def test_transducer_gain():
    assert transducer_gain_db(0.5, 1.0) == pytest.approx(0.0)
    assert transducer_gain_db(10 ** 0.5 / 2, 1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("amp_out, amp_emf", [(0.0, 1.0), (1.0, 0.0), (np.nan, 1.0), (-1.0, 1.0)])
def test_transducer_gain_refuses(amp_out, amp_emf):
    with pytest.raises(InputError):
        transducer_gain_db(amp_out, amp_emf)
