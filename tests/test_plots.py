import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import InputError, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


def sp_run(tmp_path, folders):
    run = tmp_path / "run"
    for where in folders:
        folder = run / "spec" / "sp" / where
        folder.mkdir(parents=True)
        for name in ("sp.dat", "cells.spice", "run.log"):
            shutil.copy(CASES / name, folder / name)
    return run


def test_sparameter_plot_from_synthetic_run(tmp_path):
    path = plots.plot_sparameters(sp_run(tmp_path, plots.CORNERS), tmp_path / "img")
    assert path.read_bytes()[:8] == PNG_MAGIC
    assert 0 < path.stat().st_size < 100_000


def test_mismatch_plot_from_synthetic_run(tmp_path):
    run = sp_run(tmp_path, [f"tt_sample_{sample}" for sample in range(1, 21)])
    path = plots.plot_mismatch(run, tmp_path / "img")
    assert path.read_bytes()[:8] == PNG_MAGIC


def test_missing_run_folder_fails(tmp_path):
    absent = tmp_path / "absent"
    present = sp_run(tmp_path, plots.CORNERS)
    with pytest.raises(SystemExit) as failure:
        plots.main(["--corners", str(present), "--wake", str(absent), "--mismatch", str(present),
                    "--out", str(tmp_path / "img")])
    assert "absent" in str(failure.value.code)
    assert not (tmp_path / "img").exists()


def test_missing_corner_fails(tmp_path):
    run = sp_run(tmp_path, [corner for corner in plots.CORNERS if corner != "ss_hot"])
    with pytest.raises(InputError, match="ss_hot"):
        plots.plot_sparameters(run, tmp_path / "img")


def test_missing_sample_fails(tmp_path):
    run = sp_run(tmp_path, [f"tt_sample_{sample}" for sample in range(1, 20)])
    with pytest.raises(InputError, match="tt_sample_20"):
        plots.plot_mismatch(run, tmp_path / "img")


def test_missing_column_fails(tmp_path):
    run = sp_run(tmp_path, plots.CORNERS)
    path = run / "spec" / "sp" / "ff_hot" / "sp.dat"
    rows = [line.split()[:3] for line in path.read_text().splitlines()]
    path.write_text("".join(" ".join(row) + "\n" for row in rows))
    with pytest.raises(InputError, match="S_2_1"):
        plots.plot_sparameters(run, tmp_path / "img")


def test_schematic_run_is_refused(tmp_path):
    run = sp_run(tmp_path, plots.CORNERS)
    (run / "spec" / "sp" / "tt" / "cells.spice").write_text("* The cells of bench sp\n* lna_core\n")
    with pytest.raises(InputError, match="extracted"):
        plots.plot_sparameters(run, tmp_path / "img")


def test_joined_netlist_is_taken(tmp_path):
    run = sp_run(tmp_path, plots.CORNERS)
    cells = run / "spec" / "sp" / "tt" / "cells.spice"
    cells.write_text(cells.read_text().replace("extracted by Magic", "extracted by the project"))
    plots.plot_sparameters(run, tmp_path / "img")
    assert (tmp_path / "img" / "lna_sparameters.png").is_file()


def test_failed_run_log_is_refused(tmp_path):
    run = sp_run(tmp_path, plots.CORNERS)
    log = run / "spec" / "sp" / "ss_cold" / "run.log"
    log.write_text(log.read_text() + "Error: timestep too small\n")
    with pytest.raises(SimulationError, match="ss_cold"):
        plots.plot_sparameters(run, tmp_path / "img")


def gain_run(tmp_path):
    run = tmp_path / "run"
    steps = run / "spec" / "steps" / "tt"
    change = run / "spec" / "code_change" / "tt"
    for folder in (steps, change):
        folder.mkdir(parents=True)
        for name in ("cells.spice", "run.log"):
            shutil.copy(CASES / name, folder / name)
    f = np.linspace(6e9, 8.5e9, 51)
    for code, level in zip(plots.post.CODES, (8.0, 4.0, 2.0, 1.0)):
        rows = [(hz, 0.1, 0.0, level, 0.0) for hz in f]
        (steps / f"sp_{code}.dat").write_text(" frequency S_1_1 S_1_1 S_2_1 S_2_1\n"
                                              + "".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))
    t = np.arange(0.0, 125e-9, 1.0 / (7.25e9 * 40))
    amp = np.where(t < 5e-9, 4e-3, np.where(t < 65e-9, 0.5e-3, 2e-3))
    out = amp * np.sin(2 * np.pi * 7.25e9 * t)
    (change / "code_change.dat").write_text(" time out\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, out)))
    for code, level in (("00", 0.5e-3), ("10", 2e-3)):
        (change / f"ac_{code}.dat").write_text(
            " frequency gain_ac gain_ac\n 7.250000e+09 %.9e 0.000000e+00\n" % (level / plots.post.WAKE_EMF_V))
    return run


def test_gain_code_plots_from_synthetic_run(tmp_path):
    run = gain_run(tmp_path)
    for path in (plots.plot_codes(run, tmp_path / "img"), plots.plot_code_change(run, tmp_path / "img")):
        assert path.read_bytes()[:8] == PNG_MAGIC
        assert 0 < path.stat().st_size < 150_000


def test_gain_code_plot_needs_every_code(tmp_path):
    run = gain_run(tmp_path)
    (run / "spec" / "steps" / "tt" / "sp_01.dat").unlink()
    with pytest.raises(InputError):
        plots.plot_codes(run, tmp_path / "img")
