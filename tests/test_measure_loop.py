import shutil
import subprocess

import numpy as np
import pytest

from measure import InputError, LoopSignError, UndecidedError
from measure.loop import phase_margin_deg, tian_loop_gain
from measure.ngspice import check_log, read_wrdata

GAIN = 100.0
POLE_1 = 1e6
POLE_2 = 10e6
R_OUT = 1e3
R_FEEDBACK = 9e3
R_INPUT = 1e3


def closed_form(freq, two_poles):
    # amplifier -GAIN with R_OUT, feeding R_FEEDBACK and R_INPUT to ground
    loading = (R_FEEDBACK + R_INPUT) / (R_OUT + R_FEEDBACK + R_INPUT)
    divider = R_INPUT / (R_INPUT + R_FEEDBACK)
    response = 1.0 / (1.0 + 1j * freq / POLE_1)
    if two_poles:
        response = response / (1.0 + 1j * freq / POLE_2)
    return GAIN * loading * divider * response


def closed_form_margin(two_poles):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(closed_form(middle, two_poles)) > 1.0:
            low = middle
        else:
            high = middle
    return 180.0 - abs(np.degrees(np.angle(closed_form(low, two_poles))))


def loop_deck(two_poles, swapped_sign, amplifier_side_is_a):
    inputs = "in 0" if swapped_sign else "0 in"
    a, b = ("amp_side", "fb_side") if amplifier_side_is_a else ("fb_side", "amp_side")
    second_cap = f"cp2 p2 0 {1.0 / (2 * np.pi * 1e3 * POLE_2):.12g}" if two_poles else ""
    return f"""tian probe on an ideal inverting loop
eamp x 0 {inputs} {GAIN:g}
rp1 x p1 1k
cp1 p1 0 {1.0 / (2 * np.pi * 1e3 * POLE_1):.12g}
ebuf y 0 p1 0 1
rp2 y p2 1k
{second_cap}
eout o 0 p2 0 1
ro o amp_side {R_OUT:g}
vi {b} {a} dc 0 ac 1
ii 0 {a} dc 0 ac 0
rf fb_side in {R_FEEDBACK:g}
rin in 0 {R_INPUT:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1k 10g
wrdata run1.txt v({a}) i(vi)
alter vi acmag = 0
alter ii acmag = 1
ac dec 50 1k 10g
wrdata run2.txt v({a}) i(vi)
.endc
.end
"""


def simulate_loop(folder, two_poles, swapped_sign=False, amplifier_side_is_a=True):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    deck = folder / "loop.cir"
    deck.write_text(loop_deck(two_poles, swapped_sign, amplifier_side_is_a))
    result = subprocess.run(
        [executable, "-b", deck.name], cwd=folder,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    check_log(result.stdout)
    a = "amp_side" if amplifier_side_is_a else "fb_side"
    run1 = read_wrdata(folder / "run1.txt")
    run2 = read_wrdata(folder / "run2.txt")
    np.testing.assert_array_equal(run1["frequency"], run2["frequency"])
    loop_gain = tian_loop_gain(run1[f"v({a})"], run1["i(vi)"], run2[f"v({a})"], run2["i(vi)"])
    return run1["frequency"], loop_gain


# ngspice

@pytest.mark.parametrize("two_poles", [False, True])
@pytest.mark.parametrize("amplifier_side_is_a", [True, False])
def test_ideal_loop_in_ngspice(tmp_path, two_poles, amplifier_side_is_a):
    freq, loop_gain = simulate_loop(tmp_path, two_poles, amplifier_side_is_a=amplifier_side_is_a)
    np.testing.assert_allclose(loop_gain, closed_form(freq, two_poles), rtol=1e-4, atol=1e-6)
    assert loop_gain[0].real > 9.0
    margin = phase_margin_deg(freq, loop_gain)
    assert margin == pytest.approx(closed_form_margin(two_poles), abs=0.5)


def test_swapped_sign_loop_in_ngspice(tmp_path):
    freq, loop_gain = simulate_loop(tmp_path, two_poles=True, swapped_sign=True)
    np.testing.assert_allclose(loop_gain, -closed_form(freq, True), rtol=1e-4, atol=1e-6)
    with pytest.raises(LoopSignError):
        phase_margin_deg(freq, loop_gain)


# Tian's formula on a two-port

@pytest.mark.parametrize("forward_from_b", [True, False])
def test_tian_formula_against_return_ratio(forward_from_b):
    # the network seen from the break: self admittances at a and b and one
    # transadmittance G carrying the loop, in either direction
    rng = np.random.default_rng(3)
    for _ in range(5):
        y_a, y_b, transfer = rng.normal(size=3) + 1j * rng.normal(size=3)
        runs = []
        for vi, ii in ((1.0, 0.0), (0.0, 1.0)):
            # unknowns v(a), v(b) and i(vi), current into b through vi to a
            if forward_from_b:
                rows = [[-1, 1, 0], [y_a, -transfer, -1], [0, y_b, 1]]
            else:
                rows = [[-1, 1, 0], [y_a, 0, -1], [-transfer, y_b, 1]]
            v_a, _, i_vi = np.linalg.solve(np.array(rows, complex), np.array([vi, ii, 0], complex))
            runs.append((v_a, i_vi))
        (v1, i1), (v2, i2) = runs
        assert tian_loop_gain(v1, i1, v2, i2) == pytest.approx(-transfer / (y_a + y_b))


def test_tian_refuses_garbled_input():
    with pytest.raises(InputError):
        tian_loop_gain([1.0, 2.0], [0.1], [1.0, 2.0], [0.1, 0.2])
    with pytest.raises(InputError):
        tian_loop_gain(np.nan, 0.1, 1.0, 0.1)
    with pytest.raises(InputError):
        tian_loop_gain(None, 0.1, 1.0, 0.1)


# phase margin on typed-in loop gains

def test_single_pole_margin():
    freq = np.logspace(3, 10, 701)
    loop_gain = 100.0 / (1.0 + 1j * freq / 1e6)
    expected = 180.0 - np.degrees(np.arctan(np.sqrt(100.0**2 - 1.0)))
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(expected, abs=0.05)


def shaped_loop_gain(phase_points):
    # |T| rises through 0 dB at x = 2/3 and falls through it at x = 5, with
    # x = log10(f); the phase is flat around each crossing
    x = np.linspace(0.0, 6.0, 601)
    gain_db = np.interp(x, [0, 2, 4, 6], [-10, 20, 20, -20])
    phase = np.interp(x, [0, 1.5, 2.5, 4, 4.5, 6], phase_points)
    return 10.0**x, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize(
    "phase_points",
    [
        [120, 120, 0, 0, -150, -150],
        [150, 150, 0, 0, -120, -120],
    ],
)
def test_two_crossings_least_margin_wins(phase_points):
    freq, loop_gain = shaped_loop_gain(phase_points)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(30.0, abs=1e-9)


def test_below_unity_everywhere_is_180():
    freq = np.logspace(3, 9, 61)
    assert phase_margin_deg(freq, 0.5 / (1.0 + 1j * freq / 1e6)) == 180.0


def test_above_unity_everywhere_is_undecided():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(UndecidedError):
        phase_margin_deg(freq, 1e6 / (1.0 + 1j * freq / 1e6))


def test_negative_loop_gain_is_caught():
    freq = np.logspace(3, 10, 701)
    loop_gain = -100.0 / ((1.0 + 1j * freq / 1e6) * (1.0 + 1j * freq / 1e8))
    with pytest.raises(LoopSignError):
        phase_margin_deg(freq, loop_gain)


def notched_loop_gain(phase_turn_deg):
    # |T| rises to 20 dB, dips to -40 dB at a notch near x = 2, rises again and
    # falls through 0 dB at x = 4.5 with a phase of -25 degrees plus the turn
    x = np.linspace(0.0, 6.0, 601)
    gain_db = np.interp(x, [0, 1, 1.8, 2, 2.2, 3, 6], [20, 20, -25, -40, -25, 20, -16])
    turn = np.interp(x, [1.9, 2.1], [0.0, phase_turn_deg])
    phase = -25.0 + turn
    return 10.0**x, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("turn", [0.0, -360.0, 360.0, -170.0])
def test_margin_is_taken_modulo_a_turn(turn):
    # a notch far below unity may turn the phase by any amount; the crossing
    # points at -25 + turn degrees, which is -25 for a whole turn
    freq, loop_gain = notched_loop_gain(turn)
    expected = 180.0 - abs((-25.0 + turn + 180.0) % 360.0 - 180.0)
    assert phase_margin_deg(freq, loop_gain) == pytest.approx(expected, abs=1e-6)


def test_notch_jump_far_below_unity_is_not_refused():
    # 180 degrees at once between two points 40 dB down; the crossing then
    # points at 160 degrees, 20 degrees from instability
    x = np.linspace(0.0, 6.0, 61)
    gain_db = np.interp(x, [0, 1, 2, 2.1, 3, 6], [20, 20, -40, -40, 20, -16])
    phase = np.where(x < 2.05, -20.0, 160.0)
    loop_gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    assert phase_margin_deg(10.0**x, loop_gain) == pytest.approx(20.0, abs=1e-6)


def test_jump_near_unity_is_refused():
    x = np.linspace(0.0, 6.0, 61)
    gain_db = np.interp(x, [0, 6], [20, -20])
    phase = np.where(x < 2.55, -20.0, -150.0)
    loop_gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    with pytest.raises(UndecidedError):
        phase_margin_deg(10.0**x, loop_gain)


def test_coarse_sweep_is_undecided():
    freq = np.logspace(3, 10, 4)
    loop_gain = 1e4 / ((1.0 + 1j * freq / 1e4) * (1.0 + 1j * freq / 1e5) * (1.0 + 1j * freq / 1e6))
    with pytest.raises(UndecidedError):
        phase_margin_deg(freq, loop_gain)


@pytest.mark.parametrize(
    "freq, loop_gain",
    [
        (np.logspace(3, 9, 7), np.full(6, 2.0 + 0j)),
        (np.logspace(3, 9, 7)[::-1], np.linspace(2.0, 0.5, 7)),
        (np.logspace(3, 9, 7), [2.0, 1.5, np.nan, 1.0, 0.8, 0.6, 0.4]),
        (np.logspace(3, 9, 7), [2.0, 1.5, 0.0, 1.0, 0.8, 0.6, 0.4]),
        ([1e3], [2.0]),
    ],
)
def test_phase_margin_refuses_garbled_input(freq, loop_gain):
    with pytest.raises(InputError):
        phase_margin_deg(freq, loop_gain)
