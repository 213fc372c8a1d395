import numpy as np

from .checks import envelope_pair, positive_scalar, real_array, real_scalar, same_length, strictly_increasing
from .errors import InputError, UndecidedError

POINTS_PER_PERIOD = 64

# linear interpolation reads a tone low by about (pi f h)^2 / 3 for a time
# step h, 0.07 dB at 20 points per period, so a coarser record is refused
MIN_RAW_POINTS_PER_PERIOD = 20


def transient_record(t, v):
    t = real_array("t", t, min_size=2)
    v = real_array("v", v, min_size=2)
    same_length(t=t, v=v)
    strictly_increasing("t", t)
    return t, v


def check_window(t, t_start, t_stop):
    t_start = real_scalar("t_start", t_start)
    t_stop = real_scalar("t_stop", t_stop)
    if not t_start < t_stop:
        raise InputError(f"window {t_start:g} .. {t_stop:g} s: t_start must be below t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise UndecidedError(
            f"window {t_start:g} .. {t_stop:g} s is not inside the record "
            f"{t[0]:g} .. {t[-1]:g} s"
        )
    return t_start, t_stop


def check_time_step(t, t_start, t_stop, f_max):
    first = max(int(np.searchsorted(t, t_start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, t_stop, side="left")), len(t) - 1)
    largest = float(np.max(np.diff(t[first:last + 1])))
    limit = 1.0 / (MIN_RAW_POINTS_PER_PERIOD * f_max)
    if largest > limit:
        raise UndecidedError(
            f"time step up to {largest:.3g} s in the window, at most {limit:.3g} s "
            f"({MIN_RAW_POINTS_PER_PERIOD} points per period at {f_max:g} Hz) is needed"
        )


def tone_envelope(t, v, f0, t_start, t_stop):
    """Amplitude of the tone at f0 in each whole period of the window.

    Each period is resampled onto a uniform grid and reduced by a single-bin
    DFT, which rejects any DC level. Returns the period centre times and the
    amplitudes.
    """
    t, v = transient_record(t, v)
    f0 = positive_scalar("f0", f0)
    t_start, t_stop = check_window(t, t_start, t_stop)

    period = 1.0 / f0
    count = int(np.floor((t_stop - t_start) / period + 1e-9))
    if count < 1:
        raise UndecidedError(
            f"window of {t_stop - t_start:.3g} s is shorter than one period ({period:.3g} s)"
        )
    check_time_step(t, t_start, t_start + count * period, f0)

    starts = t_start + period * np.arange(count)
    phase = np.arange(POINTS_PER_PERIOD) / POINTS_PER_PERIOD
    grid = starts[:, None] + period * phase[None, :]
    samples = np.interp(grid, t, v)
    bins = np.sum(samples * np.exp(-2j * np.pi * phase), axis=1)
    amplitudes = 2.0 * np.abs(bins) / POINTS_PER_PERIOD
    return starts + 0.5 * period, amplitudes


def settle_time(t_env, amp_env, amp_ref, t_event, tol_db=1.0, *, hold):
    """Time from t_event to the last entry of the envelope into amp_ref +/- tol_db.

    amp_ref is the settled amplitude obtained apart from this record. The
    envelope must stay inside the band for the final `hold` seconds of the
    record, otherwise the result is undecided and an error is raised.
    """
    t_env, amp_env = envelope_pair("t_env", t_env, "amp_env", amp_env)
    amp_ref = positive_scalar("amp_ref", amp_ref)
    t_event = real_scalar("t_event", t_event)
    tol_db = positive_scalar("tol_db", tol_db)
    hold = positive_scalar("hold", hold)

    low = amp_ref * 10.0 ** (-tol_db / 20.0)
    high = amp_ref * 10.0 ** (tol_db / 20.0)
    inside = (amp_env >= low) & (amp_env <= high)

    # hold window
    hold_start = t_env[-1] - hold
    if hold_start < t_event:
        raise UndecidedError(
            f"record ends {t_env[-1] - t_event:.3g} s after the event, shorter than hold {hold:.3g} s"
        )
    held = t_env >= hold_start
    if np.count_nonzero(held) < 2:
        raise UndecidedError(f"fewer than 2 envelope points in the final {hold:.3g} s")
    if not np.all(inside[held]):
        first_out = t_env[held][~inside[held]][0]
        raise UndecidedError(
            f"envelope is outside {low:.4g} .. {high:.4g} at {first_out:.4g} s, "
            f"within the final {hold:.3g} s of the record"
        )

    # last entry after the event
    after = np.flatnonzero(t_env >= t_event)
    outside_after = after[~inside[after]]
    if outside_after.size == 0:
        raise UndecidedError("envelope never outside the band after the event, no entry to time")
    before = int(outside_after[-1])
    entry = before + 1
    boundary = low if amp_env[before] < low else high
    fraction = (boundary - amp_env[before]) / (amp_env[entry] - amp_env[before])
    t_entry = t_env[before] + fraction * (t_env[entry] - t_env[before])
    return float(t_entry - t_event)


def transducer_gain_db(amp_out, amp_emf):
    """Gain into a matched load from the source EMF, equal to |S21| in dB."""
    amp_out = positive_scalar("amp_out", amp_out)
    amp_emf = positive_scalar("amp_emf", amp_emf)
    return float(20.0 * np.log10(2.0 * amp_out / amp_emf))


def time_mean(t, y, t_start, t_stop):
    """Time-weighted mean of y over [t_start, t_stop] of a non-uniform record."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 2 or t.shape != y.shape:
        raise InputError("record too short or of unequal lengths")
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise InputError(f"window {t_start:g}..{t_stop:g} s outside the record {t[0]:g}..{t[-1]:g} s")
    grid = np.linspace(t_start, t_stop, 4001)
    return float(np.mean(np.interp(grid, t, y)))


def settle_to_percent(t, v, v_final, t_event, percent=1.0):
    """Time after t_event of the last sample outside +/-percent of v_final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or v_final == 0:
        raise InputError("bad record or zero final value")
    outside = np.abs(v - v_final) > abs(v_final) * percent / 100.0
    after = t >= t_event
    if outside[-1]:
        raise InputError("still outside the band at the end of the record")
    late = np.nonzero(outside & after)[0]
    return 0.0 if late.size == 0 else float(t[late[-1] + 1] - t_event)
