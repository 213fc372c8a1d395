import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import DeadBiasError, InputError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "post"

spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def test_read_printed_values():
    values = post.read_printed(CASES / "op_alive.txt")
    assert values == {"idd": pytest.approx(12.5e-3), "vb1": pytest.approx(0.56)}


@pytest.mark.parametrize("name", ["op_garbled.txt", "missing.txt"])
def test_read_printed_refuses(name):
    with pytest.raises(InputError):
        post.read_printed(CASES / name)


def test_alive_refuses_dead_bias(tmp_path):
    (tmp_path / "op.txt").write_text((CASES / "op_dead.txt").read_text())
    with pytest.raises(DeadBiasError):
        post.alive(tmp_path)
    (tmp_path / "op.txt").write_text((CASES / "op_alive.txt").read_text())
    assert post.alive(tmp_path) == pytest.approx(12.5e-3)


def test_time_mean_of_known_ramp():
    t = np.array([0.0, 1e-9, 3e-9, 10e-9])
    y = 2.0 * t / 1e-9
    # mean of 2t over 2..6 ns is 8
    assert post.time_mean(t, y, 2e-9, 6e-9) == pytest.approx(8.0, rel=1e-6)


def test_time_mean_weights_time_not_samples():
    t = np.concatenate([np.linspace(0, 1e-9, 1000), [10e-9]])
    y = np.zeros_like(t)
    y[-1] = 9.0
    # linear from 0 at 1 ns to 9 at 10 ns: mean over 1..10 ns is 4.5
    assert post.time_mean(t, y, 1e-9, 10e-9) == pytest.approx(4.5, rel=1e-3)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9)])
def test_time_mean_refuses_window_outside(window):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(InputError):
        post.time_mean(t, t, *window)


def test_settle_to_percent_known_exponential():
    t = np.linspace(0, 400e-9, 40001)
    v = 0.6 * (1 - np.exp(-np.clip(t - 20e-9, 0, None) / 10e-9))
    # 1% of final after 10 ns * ln(100) = 46.05 ns
    assert post.settle_to_percent(t, v, 0.6, 20e-9) * 1e9 == pytest.approx(46.05, abs=0.05)


def test_settle_to_percent_uses_given_final_not_last_sample():
    t = np.linspace(0, 400e-9, 4001)
    v = np.full_like(t, 0.59)
    with pytest.raises(InputError):
        post.settle_to_percent(t, v, 0.6, 20e-9, percent=1.0 / 1.2)
