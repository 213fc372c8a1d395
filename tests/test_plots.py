import importlib.util
import shutil
from pathlib import Path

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
