import math

import numpy as np
import pytest

from measure import InputError, UndecidedError
from model import pulse_trains as pt

SEED = 11
SETTLED = (np.array([0.0, 3e-6]), np.array([1.0, 1.0]))


def flat(value):
    return lambda f: np.full(np.shape(f), value, dtype=complex)


def step_envelope(at_s):
    return np.array([0.0, at_s - 1e-12, at_s, 3e-6]), np.array([0.0, 0.0, 1.0, 1.0])


def tilted(total_db):
    # log-linear in frequency, total_db from 6.0 to 8.5 GHz, 20 dB at the carrier
    slope = total_db / 2.5e9
    return lambda f: 10.0 * 10.0 ** (slope * (np.asarray(f) - pt.CENTRE_HZ) / 20.0) + 0j


def tone_only(harmonics=1):
    return pt.Ripple(harmonics=harmonics, step_count=(0, 0))


def write_wake(path, names, columns):
    rows = np.column_stack(columns)
    header = " ".join(f"{name:>18}" for name in names)
    np.savetxt(path, rows, fmt="%18.10e", header=header, comments="")


# gain error

def test_settled_flat_gain_reads_zero():
    records, summary = pt.run("tt", flat(10.0), flat(0.1), SETTLED, 40, SEED)
    assert len(records) == 40
    for record in records:
        assert record.least_gain_error_db == pytest.approx(0.0, abs=1e-9)
        assert record.mean_gain_error_db == pytest.approx(0.0, abs=1e-9)
        assert not record.early
    assert summary.worst_gain_error_db == pytest.approx(0.0, abs=1e-9)
    assert summary.early_frames == 0


@pytest.mark.parametrize("total_db", [6.0, -6.0])
def test_tilt_raises_gain_error_by_gaussian_factor(total_db):
    # a gaussian pulse of power spectrum exp(-f^2 / 2 s^2) through exp(k f)
    # gains exp(k^2 s^2) in amplitude whichever way the tilt runs
    k = total_db / 2.5e9 / (20.0 * math.log10(math.e))
    s2 = pt.BANDWIDTH_10DB_HZ ** 2 / (8.0 * math.log(10.0))
    expected_db = 20.0 * math.log10(math.e) * k * k * s2
    assert expected_db == pytest.approx(0.144, abs=1e-3)

    records, summary = pt.run("tt", tilted(total_db), flat(0.1), SETTLED, 16, SEED)
    assert summary.mean_gain_error_db == pytest.approx(expected_db, abs=2e-3)
    for record in records:
        assert record.least_gain_error_db == pytest.approx(expected_db, abs=2e-3)


def test_s21_is_taken_above_the_carrier_for_positive_offsets():
    count = 2000
    t = np.arange(count) / pt.RF_RATE_HZ
    tone = np.exp(2j * np.pi * 500e6 * t)
    out = pt.through_s21(tone, lambda f: np.asarray(f) / 1e9 + 0j)
    np.testing.assert_allclose(out, 7.75 * tone, rtol=1e-9)


# wake time

def test_wake_time_interpolates_the_last_entry():
    envelope = np.array([0.0, 50e-9, 100e-9, 200e-9]), np.array([0.0, 0.5, 1.0, 1.0])
    low = 10 ** (-1 / 20)
    assert pt.wake_time(envelope) == pytest.approx(50e-9 + (low - 0.5) / 0.5 * 50e-9, rel=1e-9)


def test_wake_time_refuses_unsettled_envelope():
    with pytest.raises(UndecidedError):
        pt.wake_time((np.array([0.0, 1e-6]), np.array([0.0, 0.5])))


@pytest.mark.parametrize("step_s", [100e-9, 250e-9])
def test_step_envelope_flags_exactly_the_early_bursts(step_s):
    frames = 120
    starts = pt.draw_frames(frames, SEED).burst_start_s
    assert starts.min() >= pt.START_NOMINAL_S - pt.START_JITTER_S
    assert starts.max() <= pt.START_NOMINAL_S + pt.START_JITTER_S
    expected = starts < step_s

    records, summary = pt.run("tt", flat(10.0), flat(0.1), step_envelope(step_s), frames, SEED)
    early = np.array([record.early for record in records])
    np.testing.assert_array_equal(early, expected)
    assert summary.early_frames == int(np.count_nonzero(expected))

    # a burst well inside the wake time loses its first pulse, one well after it loses nothing
    least = np.array([record.least_gain_error_db for record in records])
    assert np.all(least[starts < step_s - 2e-9] == pt.GAIN_FLOOR_DB)
    np.testing.assert_allclose(least[starts > step_s + 2e-9], 0.0, atol=1e-9)


@pytest.mark.parametrize("shift_s, early", [(50e-12, True), (-50e-12, False)])
def test_flag_turns_at_the_burst_start(shift_s, early):
    start = pt.draw_frames(1, SEED).burst_start_s[0]
    records, _ = pt.run("tt", flat(10.0), flat(0.1), step_envelope(start + shift_s), 1, SEED)
    assert records[0].early is early


def test_half_gain_before_a_late_step_reads_6_db():
    envelope = np.array([0.0, 1e-6 - 1e-12, 1e-6, 3e-6]), np.array([0.5, 0.5, 1.0, 1.0])
    starts = pt.draw_frames(30, SEED).burst_start_s
    records, summary = pt.run("tt", flat(10.0), flat(0.1), envelope, 30, SEED)
    assert summary.early_frames == 30

    # frames with a pulse astride the step are left out
    half_db = 20.0 * math.log10(0.5)
    clear = 0
    for start, record in zip(starts, records):
        centres = start + np.arange(pt.PULSES) / pt.REPETITION_HZ
        if np.any(np.abs(centres - 1e-6) < 2e-9):
            continue
        clear += 1
        assert record.least_gain_error_db == pytest.approx(half_db, abs=1e-9)
        assert record.mean_gain_error_db == pytest.approx(half_db * np.mean(centres < 1e-6), abs=1e-9)
    assert clear >= 20


def test_step_at_250_ns_flags_about_half():
    records, summary = pt.run("tt", flat(10.0), flat(0.1), step_envelope(250e-9), 120, SEED)
    assert 40 <= summary.early_frames <= 80


# ripple

def test_single_tone_through_flat_supply_gain():
    records, summary = pt.run("tt", flat(10.0), flat(0.1), SETTLED, 30, SEED, ripple=tone_only())
    for record in records:
        assert record.ripple_peak_mv == pytest.approx(0.1 * 20.0, rel=3e-3)
    assert summary.worst_ripple_mv == pytest.approx(2.0, rel=3e-3)


def test_supply_gain_is_read_at_the_tone_frequency():
    # 0.1 at 1 GHz rising with frequency, so the 100 MHz tone sees 0.01
    rising = lambda f: 0.1 * np.asarray(f) / 1e9 + 0j
    _, summary = pt.run("tt", flat(10.0), rising, SETTLED, 10, SEED, ripple=tone_only())
    assert summary.worst_ripple_mv == pytest.approx(0.01 * 20.0, rel=3e-3)


def test_single_step_droop_through_flat_supply_gain():
    ripple = pt.Ripple(harmonics=0, step_count=(1, 1), step_v=(30e-3, 30e-3), step_decay_s=(2e-9, 2e-9))
    records, _ = pt.run("tt", flat(10.0), flat(0.1), SETTLED, 20, SEED, ripple=ripple)
    # the first sample lies up to one ripple sample after the step
    lowest = 3.0 * math.exp(-1.0 / (ripple.rate_hz * 2e-9))
    for record in records:
        assert lowest * 0.99 <= record.ripple_peak_mv <= 3.0 * 1.01


def test_full_ripple_stays_within_its_parts():
    harmonics_v = sum(20e-3 / n for n in range(1, 11))
    _, summary = pt.run("tt", flat(10.0), flat(1.0), SETTLED, 20, SEED)
    assert 20.0 < summary.worst_ripple_mv < (harmonics_v + 6 * 40e-3) * 1e3


# seeds and the summary

def test_same_seed_same_records():
    first, _ = pt.run("tt", tilted(6.0), flat(0.1), step_envelope(250e-9), 20, SEED)
    again, _ = pt.run("tt", tilted(6.0), flat(0.1), step_envelope(250e-9), 20, SEED)
    other, _ = pt.run("tt", tilted(6.0), flat(0.1), step_envelope(250e-9), 20, SEED + 1)
    assert first == again
    assert first != other


def test_summary_text_names_corner_and_source():
    _, summary = pt.run("ss_cold", flat(10.0), flat(0.1), step_envelope(250e-9), 20, SEED)
    text = pt.format_summary(summary)
    assert "ss_cold" in text and "model" in text and f"seed {SEED}" in text
    assert f"{summary.early_frames} frames" in text
    assert "250.0 ns" in text
    assert len(text.splitlines()) <= 5


# wake record

def test_envelope_from_wake_record(tmp_path):
    step = 6e-12
    t = np.arange(0.0, 150e-9 + step / 2, step)
    amplitude = 0.05 * np.clip((t - pt.WAKE_EDGE_S) / 50e-9, 0.0, 1.0)
    out = amplitude * np.sin(2 * np.pi * pt.CENTRE_HZ * t + 0.4) + 0.3
    path = tmp_path / "wake.dat"
    write_wake(path, ["time", "out", "vb1"], [t, out, np.full_like(t, 0.5)])

    t_env, ratio = pt.wake_envelope(path)
    assert t_env[0] == pytest.approx(0.5 / pt.CENTRE_HZ, rel=1e-6)
    np.testing.assert_allclose(ratio[t_env > 60e-9], 1.0, atol=2e-3)
    assert pt.wake_time((t_env, ratio)) == pytest.approx(10 ** (-1 / 20) * 50e-9, abs=0.2e-9)


def test_wake_record_without_out_column(tmp_path):
    t = np.arange(0.0, 100e-9, 6e-12)
    path = tmp_path / "wake.dat"
    write_wake(path, ["time", "vb1"], [t, np.zeros_like(t)])
    with pytest.raises(InputError):
        pt.wake_envelope(path)


def test_missing_wake_record(tmp_path):
    with pytest.raises(InputError):
        pt.wake_envelope(tmp_path / "wake.dat")


# garbled inputs

def test_nan_in_s21_raises():
    def broken(f):
        values = np.full(np.shape(f), 10.0 + 0j)
        values[len(values) // 3] = np.nan
        return values

    with pytest.raises(InputError):
        pt.run("tt", broken, flat(0.1), SETTLED, 4, SEED)


def test_nan_in_supply_gain_raises():
    def broken(f):
        values = np.full(np.shape(f), 0.1 + 0j)
        values[-1] = np.nan
        return values

    with pytest.raises(InputError):
        pt.run("tt", flat(10.0), broken, SETTLED, 4, SEED)


def test_s21_of_wrong_length_raises():
    with pytest.raises(InputError):
        pt.run("tt", lambda f: np.full(3, 10.0 + 0j), flat(0.1), SETTLED, 4, SEED)


@pytest.mark.parametrize("envelope", [
    (np.array([0.0, 2e-6, 1e-6]), np.array([1.0, 1.0, 1.0])),
    (np.array([0.0, 1e-6, 1e-6]), np.array([1.0, 1.0, 1.0])),
    (np.array([0.0, 1e-6]), np.array([1.0, np.nan])),
    (np.array([0.0, 1e-6]), np.array([1.0, 1.0, 1.0])),
    (np.array([0.0, 1e-6]), np.array([-1.0, 1.0])),
    np.array([0.0, 1e-6]),
])
def test_garbled_envelope_raises(envelope):
    with pytest.raises(InputError):
        pt.run("tt", flat(10.0), flat(0.1), envelope, 4, SEED)


@pytest.mark.parametrize("frames", [0, -3, 2.5, True])
def test_bad_frame_count_raises(frames):
    with pytest.raises(InputError):
        pt.run("tt", flat(10.0), flat(0.1), SETTLED, frames, SEED)


def test_zero_s21_at_carrier_raises():
    with pytest.raises(InputError):
        pt.run("tt", flat(0.0), flat(0.1), SETTLED, 4, SEED)
