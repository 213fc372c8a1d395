import numpy as np

from .checks import complex_array, frequency_axis, same_length
from .errors import InputError, LoopSignError, UndecidedError

MAX_PHASE_STEP_DEG = 90.0
RESOLVED_MAGNITUDE = 0.1


def tian_loop_gain(v1, i1, v2, i2):
    """Loop gain T from the two ac runs of Tian's method.

    Probe (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001). Break
    the loop at a wire that carries the whole loop signal, with nodes `a` and
    `b` at its two ends, and place

        Vi b a dc 0 ac <1 in run 1, 0 in run 2>
        Ii 0 a dc 0 ac <0 in run 1, 1 in run 2>

    so that the zero-volt source has its positive node at `b` and its negative
    node at `a`, and the current source pushes current from ground into `a`.

    v1, v2: v(a) in run 1 and run 2.
    i1, i2: i(Vi) in run 1 and run 2, ngspice's branch current of Vi, which is
        positive when it flows into `b`, through Vi and out at `a`.

    Which end of the break faces the amplifier does not matter. T is the return
    ratio, so an ideal negative-feedback loop has T real and positive at
    mid-band and a closed-loop response of 1/(1+T).
    """
    scalar = all(np.ndim(value) == 0 for value in (v1, i1, v2, i2))
    v1, i1, v2, i2 = (
        complex_array(name, np.atleast_1d(value))
        for name, value in (("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2))
    )
    same_length(v1=v1, i1=i1, v2=v2, i2=i2)

    # 1 + T = 1 / denominator
    denominator = 1.0 + v1 + i2 - 2.0 * (i1 * v2 - v1 * i2)
    if np.any(denominator == 0.0):
        raise UndecidedError("loop gain is unbounded (1/(1+T) = 0) at some frequency")
    loop_gain = 1.0 / denominator - 1.0
    return complex(loop_gain[0]) if scalar else loop_gain


def _check_sign(magnitude, loop_gain):
    # judged at the lowest point with |T| >= 1 and at the peak of |T|, so that
    # neither an ac-coupled loop nor a peaking one is mistaken for a sign error
    lowest = int(np.flatnonzero(magnitude >= 1.0)[0])
    peak = int(np.argmax(magnitude))
    if loop_gain[lowest].real <= 0.0 and loop_gain[peak].real <= 0.0:
        raise LoopSignError(
            f"T = {loop_gain[peak]:.4g} at the peak of |T|: positive feedback, "
            "or the loop is probed with the wrong orientation"
        )


def _wrap_deg(phase):
    return (np.asarray(phase) + 180.0) % 360.0 - 180.0


def phase_margin_deg(freq, T):
    """Least phase margin over the frequencies where |T| crosses 1.

    The phase at each crossing is interpolated in log frequency between the two
    points around it and taken modulo 360 degrees, so a loop whose phase has
    turned through a whole circle at a notch is judged by where it points. The
    phase must move 90 degrees or less between two points wherever |T| is
    within 20 dB of unity. A loop that stays below unity gain has a margin of
    180 degrees.
    """
    freq = frequency_axis(freq, min_size=2)
    loop_gain = complex_array("T", T, min_size=2)
    same_length(freq=freq, T=loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0.0):
        raise InputError("T: zero magnitude has no phase")

    if np.all(magnitude < 1.0):
        return 180.0
    if np.all(magnitude >= 1.0):
        raise UndecidedError("|T| >= 1 over the whole sweep, no unity-gain crossing")
    _check_sign(magnitude, loop_gain)

    phase = np.degrees(np.angle(loop_gain))
    step = _wrap_deg(np.diff(phase))
    near_unity = np.maximum(magnitude[:-1], magnitude[1:]) >= RESOLVED_MAGNITUDE
    if np.any(near_unity):
        largest_step = float(np.max(np.abs(step[near_unity])))
        if largest_step > MAX_PHASE_STEP_DEG:
            raise UndecidedError(
                f"phase moves {largest_step:.0f} degrees between two points within 20 dB "
                "of unity gain, too coarse a sweep to interpolate"
            )

    gain_db = 20.0 * np.log10(magnitude)
    above = gain_db >= 0.0
    margins = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossing_phase = _wrap_deg(phase[index] + fraction * step[index])
        margins.append(180.0 - abs(float(crossing_phase)))
    return float(min(margins))
