import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import InputError, MeasureError, OperatingPointError, SimulationError
from measure.ngspice import LOG_PATTERNS, check_log, log_findings, read_wrdata

CASES = Path(__file__).parent / "cases" / "measure"


def run_ngspice(deck, folder):
    executable = shutil.which("ngspice")
    assert executable, "ngspice is not on PATH"
    result = subprocess.run(
        [executable, "-b", deck.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    return result.stdout


# wrdata

def test_complex_vectors_from_ac():
    data = read_wrdata(CASES / "wrdata_ac.txt")
    assert list(data) == ["frequency", "v(out)", "i(v1)"]
    assert data["frequency"].dtype == float
    assert data["v(out)"].dtype == complex
    np.testing.assert_array_equal(data["frequency"], [1e3, 3.16227766e3, 1e4])
    assert data["v(out)"][0] == 9.09061249e-01 - 5.19254571e-03j
    assert data["i(v1)"][2] == -9.38655170e-05 - 5.17582806e-05j


def test_real_vectors_from_tran():
    data = read_wrdata(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(out)", "i(v1)"]
    assert all(values.dtype == float for values in data.values())
    assert data["time"][1] == 3e-10
    assert data["i(v1)"][2] == -2.81792102e-06


def test_noise_spectra_are_real():
    data = read_wrdata(CASES / "wrdata_noise.txt")
    assert data["inoise_spectrum"].dtype == float
    assert data["onoise_spectrum"][0] == 3.88183711e-09


def test_listed_scale_is_folded_into_the_scale():
    data = read_wrdata(CASES / "wrdata_ac_scale_listed.txt")
    assert list(data) == ["frequency", "v(out)"]
    assert data["v(out)"][1] == 4.99507006e-01 - 1.56924754e-02j


@pytest.mark.parametrize(
    "name",
    [
        "wrdata_empty.txt",
        "wrdata_header_only.txt",
        "wrdata_no_header.txt",
        "wrdata_header_short.txt",
        "wrdata_ragged.txt",
        "wrdata_text_field.txt",
        "wrdata_nan.txt",
        "wrdata_listed_twice.txt",
        "wrdata_missing.txt",
    ],
)
def test_bad_wrdata_raises(name):
    with pytest.raises(InputError):
        read_wrdata(CASES / name)


def test_wrdata_from_ngspice(tmp_path):
    deck = tmp_path / "rc.cir"
    deck.write_text(
        "rc wrdata check\n"
        "v1 in 0 dc 0 ac 1\n"
        "r1 in out 1k\n"
        "c1 out 0 1n\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "ac lin 3 100k 300k\n"
        "wrdata ac.txt v(out) i(v1)\n"
        ".endc\n"
        ".end\n"
    )
    check_log(run_ngspice(deck, tmp_path))
    data = read_wrdata(tmp_path / "ac.txt")
    pole = 1.0 / (2.0 * np.pi * 1e3 * 1e-9)
    expected = 1.0 / (1.0 + 1j * data["frequency"] / pole)
    np.testing.assert_allclose(data["v(out)"], expected, rtol=1e-6)


# log patterns

@pytest.mark.parametrize("name, pattern, kind", LOG_PATTERNS)
def test_each_log_pattern(name, pattern, kind):
    text = (CASES / f"log_{name}.txt").read_text()
    findings = log_findings(text)
    assert [finding[0] for finding in findings] == [name]
    with pytest.raises(kind):
        check_log(text)


def test_clean_log_passes():
    assert check_log((CASES / "log_clean.txt").read_text()) is None


def test_operating_point_error_is_a_simulation_error():
    assert issubclass(OperatingPointError, SimulationError)
    assert issubclass(SimulationError, MeasureError)


@pytest.mark.parametrize("text", ["", "   \n", None])
def test_empty_log_raises(text):
    with pytest.raises(InputError):
        check_log(text)


def test_transient_op_fallback_from_ngspice(tmp_path):
    deck = tmp_path / "latch.cir"
    shutil.copy(CASES / "op_fallback.cir", deck)
    with pytest.raises(OperatingPointError):
        check_log(run_ngspice(deck, tmp_path))


def test_same_latch_with_ordinary_op_passes(tmp_path):
    deck = tmp_path / "latch.cir"
    text = (CASES / "op_fallback.cir").read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".option")))
    log = run_ngspice(deck, tmp_path)
    assert "v(a) =" in log
    check_log(log)
