import numpy as np
import pytest

from measure import InputError
from measure.report import figure_line, print_figure


def test_six_significant_digits():
    assert figure_line("s21_min_db", 12.3456789) == "s21_min_db = 12.3457"
    assert figure_line("idd_ua", 1.5e-7) == "idd_ua = 1.5e-07"
    assert figure_line("mu_min", np.float64(-0.25)) == "mu_min = -0.25"
    assert figure_line("count", 3) == "count = 3"


def test_print_figure(capsys):
    print_figure("settle_ns", 123.4567891)
    assert capsys.readouterr().out == "settle_ns = 123.457\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, None, "1.0", 1 + 2j, True])
def test_refuses_bad_value(value):
    with pytest.raises(InputError):
        figure_line("s21_min_db", value)


@pytest.mark.parametrize("name", ["", "sp.s21", "s21 min", "2nd", "class", None])
def test_refuses_bad_name(name):
    with pytest.raises(InputError):
        figure_line(name, 1.0)
