import numpy as np
import pytest

from measure import gain_steps
from measure.errors import InputError, UndecidedError

F = np.linspace(6e9, 8.5e9, 51)


def settings(*levels, delay=0.0):
    turn = np.exp(-2j * np.pi * F * delay)
    return [level * turn for level in levels]


def test_halving_gains_step_by_6_db():
    steps = gain_steps.steps_db(F, settings(1.0, 0.5, 0.25, 0.125))
    assert steps.shape == (3, len(F))
    assert np.allclose(steps, 20 * np.log10(2))
    assert gain_steps.step_error_db(steps, 6.0) == pytest.approx(0.0206, abs=1e-4)


def test_order_and_factor_of_two_show():
    rising = gain_steps.steps_db(F, settings(0.125, 0.25, 0.5, 1.0))
    assert np.allclose(rising, -6.0206, atol=1e-4)
    assert gain_steps.step_error_db(rising, 6.0) == pytest.approx(12.02, abs=0.01)
    double = gain_steps.steps_db(F, settings(1.0, 0.25))
    assert gain_steps.step_error_db(double, 6.0) == pytest.approx(6.04, abs=0.01)


@pytest.mark.parametrize("steps", [[6.2, 5.5, 6.1], [6.1, 5.5, 6.2], [5.5, 6.2, 6.1]])
def test_worst_step_in_any_order(steps):
    assert gain_steps.step_error_db(steps, 6.0) == pytest.approx(0.5)


def test_band_steps_keep_the_band():
    levels = [np.full(len(F), 1.0), np.where(F < 7e9, 0.25, 0.5)]
    inside = gain_steps.band_steps_db(F, levels, 7.25e9, 8.5e9)
    assert np.allclose(inside, 6.0206, atol=1e-4)
    assert gain_steps.step_error_db(gain_steps.band_steps_db(F, levels, 6e9, 8.5e9), 6.0) == pytest.approx(6.04, abs=0.01)


@pytest.mark.parametrize("f0", [7.25e9, 7.27e9])
def test_group_delay_of_a_known_delay(f0):
    assert gain_steps.group_delay_s(F, settings(1.0, delay=120e-12)[0], f0) == pytest.approx(120e-12, rel=1e-6)
    assert gain_steps.group_delay_s(F, settings(1.0, delay=-40e-12)[0], f0) == pytest.approx(-40e-12, rel=1e-6)


@pytest.mark.parametrize("f0", [6e9, 8.5e9, 9e9])
def test_group_delay_needs_points_either_side(f0):
    with pytest.raises(UndecidedError):
        gain_steps.group_delay_s(F, settings(1.0, delay=1e-10)[0], f0)


@pytest.mark.parametrize("values", [[180e-12, 190e-12, 185e-12], [190e-12, 185e-12, 180e-12]])
def test_largest_change_in_any_order(values):
    assert gain_steps.largest_change(values) == pytest.approx(10e-12)


def test_change_from_first():
    assert gain_steps.change_from_first_pct([10.0, 10.1, 9.8]) == pytest.approx(2.0)
    assert gain_steps.change_from_first_pct([10.0, 9.8, 10.1]) == pytest.approx(2.0)
    assert gain_steps.change_from_first_pct([20.0, 10.0]) == pytest.approx(50.0)
    with pytest.raises(InputError):
        gain_steps.change_from_first_pct([0.0, 1.0])


@pytest.mark.parametrize("gains", [
    [np.ones(len(F))],
    [np.ones(len(F)), np.ones(len(F) - 1)],
    [np.ones(len(F)), np.full(len(F), np.nan)],
    [np.ones(len(F)), np.zeros(len(F))],
    [np.ones(len(F)), "0.5"],
])
def test_garbled_settings_refused(gains):
    with pytest.raises(InputError):
        gain_steps.steps_db(F, gains)


def test_garbled_values_refused():
    with pytest.raises(InputError):
        gain_steps.largest_change([1.0])
    with pytest.raises(InputError):
        gain_steps.step_error_db([6.0, np.inf], 6.0)
    with pytest.raises(InputError):
        gain_steps.step_error_db([6.0], -6.0)
