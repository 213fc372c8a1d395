import numpy as np

from .checks import positive_scalar, real_scalar
from .errors import InputError, UndecidedError
from .settle import POINTS_PER_PERIOD, check_time_step, check_window, transient_record

COHERENCE_TOLERANCE = 1e-6
FLOOR_MARGIN_DB = 3.0
HIGHEST_ORDER = 7
IM3_SLOPE = (2.7, 3.3)
FUNDAMENTAL_SLOPE = (0.9, 1.1)
MIN_LEVEL_STEP_DB = 1.0


def _cycles(frequency, window, label):
    cycles = frequency * window
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > COHERENCE_TOLERANCE:
        raise UndecidedError(
            f"{label} at {frequency:g} Hz makes {cycles:.9g} cycles in the "
            f"{window:.6g} s window, not a whole number"
        )
    return whole


def _empty_bins(bin_f1, bin_f2, bin_count):
    spacing = abs(bin_f2 - bin_f1)
    low, high = min(bin_f1, bin_f2), max(bin_f1, bin_f2)
    tones = [2 * low - high, low, high, 2 * high - low]
    candidates = {round(a + (b - a) / 2) for a, b in zip(tones, tones[1:])}
    candidates |= {round(tones[0] - spacing / 2), round(tones[-1] + spacing / 2)}

    products = {
        abs(m * bin_f1 + n * bin_f2)
        for m in range(-HIGHEST_ORDER, HIGHEST_ORDER + 1)
        for n in range(-HIGHEST_ORDER, HIGHEST_ORDER + 1)
        if abs(m) + abs(n) <= HIGHEST_ORDER
    }
    return sorted(k for k in candidates if 0 < k < bin_count // 2 and k not in products)


def tone_amplitudes(t, v, f1, f2, t_start, t_stop):
    """Amplitudes of f1, f2, 2f1-f2 and 2f2-f1 in a two-tone transient record.

    The window must hold a whole number of cycles of all four tones. Each IM3
    tone must stand more than 3 dB above the floor, the largest amplitude found
    at empty bins, and below the fundamental beside it.
    """
    t, v = transient_record(t, v)
    f1 = positive_scalar("f1", f1)
    f2 = positive_scalar("f2", f2)
    if f1 == f2:
        raise InputError("f1 and f2 must differ")
    if 2.0 * min(f1, f2) <= max(f1, f2):
        raise InputError(f"f1 = {f1:g} Hz and f2 = {f2:g} Hz put an IM3 tone at or below DC")
    t_start, t_stop = check_window(t, t_start, t_stop)
    window = t_stop - t_start

    # coherence
    im_low = 2.0 * f1 - f2
    im_high = 2.0 * f2 - f1
    bin_f1 = _cycles(f1, window, "f1")
    bin_f2 = _cycles(f2, window, "f2")
    _cycles(im_low, window, "2f1-f2")
    _cycles(im_high, window, "2f2-f1")

    # uniform resampling
    f_max = max(f1, f2, im_low, im_high)
    check_time_step(t, t_start, t_stop, f_max)
    count = POINTS_PER_PERIOD * int(np.ceil(f_max * window))
    grid = t_start + window * np.arange(count) / count
    samples = np.interp(grid, t, v)

    def amplitude(bin_index):
        phase = np.exp(-2j * np.pi * bin_index * np.arange(count) / count)
        return 2.0 * abs(np.sum(samples * phase)) / count

    # noise floor
    empty = _empty_bins(bin_f1, bin_f2, count)
    if not empty:
        raise UndecidedError("the window leaves no empty bin to measure the floor")
    floor = max(amplitude(k) for k in empty)
    limit = floor * 10.0 ** (FLOOR_MARGIN_DB / 20.0)

    found = {"f1": amplitude(bin_f1), "f2": amplitude(bin_f2)}
    for label, fundamental, im_bin in (
        ("2f1-f2", "f1", 2 * bin_f1 - bin_f2),
        ("2f2-f1", "f2", 2 * bin_f2 - bin_f1),
    ):
        intermod = amplitude(im_bin)
        if intermod <= limit:
            raise UndecidedError(
                f"IM3 tone {label} ({intermod:.3g}) is within {FLOOR_MARGIN_DB:g} dB "
                f"of the floor ({floor:.3g}) measured at empty bins"
            )
        if found[fundamental] <= intermod:
            raise UndecidedError(f"fundamental next to {label} is not above its IM3 tone")
        found[label] = intermod
    return found


SIDES = (("f1", "2f1-f2"), ("f2", "2f2-f1"))


def iip3_dbm(t, v, f1, f2, t_start, t_stop, p_in_dbm):
    """Input third-order intercept from one two-tone level, assuming a 3:1 slope.

    p_in_dbm is the available power of each input tone. Each side is taken
    with its own fundamental (f1 with 2f1-f2, f2 with 2f2-f1) and the lower
    intercept is returned.
    """
    p_in_dbm = real_scalar("p_in_dbm", p_in_dbm)
    found = tone_amplitudes(t, v, f1, f2, t_start, t_stop)
    return float(min(p_in_dbm + 10.0 * np.log10(found[f] / found[im]) for f, im in SIDES))


def iip3_two_level_dbm(p_a_dbm, tones_a, p_b_dbm, tones_b):
    """Input intercept from two tone levels, refused where the slopes are not 1:3.

    tones_a and tones_b are the results of tone_amplitudes at input powers
    p_a_dbm and p_b_dbm (per tone, available), in either order. A side whose IM3
    slope lies outside 2.7 to 3.3, or whose fundamental slope lies outside 0.9
    to 1.1, is in compression or at the floor, and the figure is refused.
    Otherwise each side is extrapolated from the lower level with slopes of 1
    and 3, and the lower of the two sides is returned.
    """
    p_a_dbm = real_scalar("p_a_dbm", p_a_dbm)
    p_b_dbm = real_scalar("p_b_dbm", p_b_dbm)
    step = p_b_dbm - p_a_dbm
    if abs(step) < MIN_LEVEL_STEP_DB:
        raise InputError(f"tone levels {p_a_dbm:g} and {p_b_dbm:g} dBm are less than {MIN_LEVEL_STEP_DB:g} dB apart")
    intercepts = []
    for fundamental, intermod in SIDES:
        try:
            amplitudes = [positive_scalar(f"{name} {key}", tones[key])
                          for name, tones in (("level a", tones_a), ("level b", tones_b))
                          for key in (fundamental, intermod)]
        except (KeyError, TypeError):
            raise InputError(f"tone amplitudes must hold {fundamental} and {intermod}") from None
        f_a, im_a, f_b, im_b = (20.0 * np.log10(value) for value in amplitudes)
        slope_f = (f_b - f_a) / step
        slope_im = (im_b - im_a) / step
        if not IM3_SLOPE[0] <= slope_im <= IM3_SLOPE[1]:
            raise UndecidedError(f"{intermod} rises {slope_im:.2f} dB per dB, outside {IM3_SLOPE[0]} to {IM3_SLOPE[1]}")
        if not FUNDAMENTAL_SLOPE[0] <= slope_f <= FUNDAMENTAL_SLOPE[1]:
            raise UndecidedError(f"{fundamental} rises {slope_f:.2f} dB per dB, outside {FUNDAMENTAL_SLOPE[0]} to {FUNDAMENTAL_SLOPE[1]}")
        if step > 0:
            intercepts.append(p_a_dbm + (f_a - im_a) / 2.0)
        else:
            intercepts.append(p_b_dbm + (f_b - im_b) / 2.0)
    return float(min(intercepts))
