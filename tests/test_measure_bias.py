import numpy as np
import pytest

from measure import DeadBiasError, InputError
from measure.bias import bias_ratio, least, power_mw

I_OP = 100e-6
I_DESIGN = 90e-6


@pytest.mark.parametrize(
    "i_ramp, i_edge, expected",
    [
        (98e-6, 103e-6, 1.03),
        (103e-6, 98e-6, 1.03),
        (0.0, 100e-6, 0.0),
        (100e-6, 0.0, 0.0),
        (100e-6, 100e-6, 1.0),
    ],
)
def test_ratio_farther_from_one_wins(i_ramp, i_edge, expected):
    assert bias_ratio(I_OP, i_ramp, i_edge, I_DESIGN) == pytest.approx(expected)


def test_dead_operating_point_reads_near_zero():
    assert bias_ratio(0.2e-6, 0.2e-6, 0.3e-6, I_DESIGN) == pytest.approx(0.2e-6 / I_DESIGN)
    assert bias_ratio(0.2e-6, 0.3e-6, 0.2e-6, I_DESIGN) == pytest.approx(0.2e-6 / I_DESIGN)


def test_running_state_is_the_operating_point():
    assert bias_ratio(46e-6, 46e-6, 46e-6, I_DESIGN) == pytest.approx(1.0)
    assert bias_ratio(44e-6, 46e-6, 46e-6, I_DESIGN) == pytest.approx(46e-6 / 90e-6)


@pytest.mark.parametrize(
    "arguments",
    [
        (np.nan, 1e-4, 1e-4, I_DESIGN),
        (I_OP, None, 1e-4, I_DESIGN),
        (I_OP, 1e-4, "1e-4", I_DESIGN),
        (I_OP, 1e-4, 1e-4, 0.0),
    ],
)
def test_ratio_refuses_garbled_input(arguments):
    with pytest.raises(InputError):
        bias_ratio(*arguments)


def test_power():
    assert power_mw(1.2, 12.5e-3, 100e-6, 100e-6) == pytest.approx(15.0)
    assert power_mw(1.2, 12.5e-3, 51e-6, 100e-6) == pytest.approx(15.0)


def test_power_with_dead_reference():
    with pytest.raises(DeadBiasError):
        power_mw(1.2, 12.5e-3, 49e-6, 100e-6)


@pytest.mark.parametrize(
    "arguments",
    [
        (1.2, -12.5e-3, 100e-6, 100e-6),
        (1.2, 0.0, 100e-6, 100e-6),
        (0.0, 12.5e-3, 100e-6, 100e-6),
        (1.2, np.inf, 100e-6, 100e-6),
        (1.2, 12.5e-3, 100e-6, 0.0),
    ],
)
def test_power_refuses_garbled_input(arguments):
    with pytest.raises(InputError):
        power_mw(*arguments)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_in_both_orders(order):
    values = {"a": 0.31, "b": -0.02}
    assert least({name: values[name] for name in order}) == ("b", -0.02)


@pytest.mark.parametrize("values", [{}, None, {"a": float("nan")}, {"a": "0.1"}])
def test_least_refuses_bad_values(values):
    with pytest.raises(InputError):
        least(values)
