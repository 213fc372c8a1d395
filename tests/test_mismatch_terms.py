import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import mismatch_terms  # noqa: E402
from mismatch_terms import Row  # noqa: E402
from measure.errors import InputError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch_terms"

FAKE_NGSPICE = f"""#!{sys.executable}
import os, shutil, sys
mode = os.environ["FAKE_NGSPICE"]
print("Note: Simulation executed from .control section")
if mode == "exit":
    sys.exit(1)
if mode != "missing":
    shutil.copy("{CASES}/" + ("power_garbled.dat" if mode == "garbled" else "power.dat"), "power.dat")
"""


def cells():
    return (CASES / "cells.spice").read_text().splitlines()


def devices():
    return {device.name: device for device in mismatch_terms.read_devices(cells(), "lna_core")}


def changed_lines(before, after):
    assert len(before) == len(after)
    return [(old, new) for old, new in zip(before, after) if old != new]


def value(words, key):
    (word,) = [word for word in words if word.startswith(key + "=")]
    return float(word.partition("=")[2])


def row(name, m, nets=("a", "g", "vss", "vss"), **terms):
    filled = {term: terms.get(term, 0.0) for term in mismatch_terms.TERMS}
    return Row(name, nets, "sg13_lv_nmos", m, 5e-6, 0.13e-6, filled)


# devices and their sigmas
def test_only_the_cell_is_read():
    found = devices()
    assert list(found) == ["X0", "X1", "X2"]
    assert cells()[found["X0"].index].startswith("X0 a g vss vss")
    assert found["X2"].m == 1.0 and found["X0"].m == 4.0


def test_sigmas_of_a_known_device():
    nmos, pmos = devices()["X0"], devices()["X2"]
    assert nmos.sigma_threshold == pytest.approx(3.9e-3 / math.sqrt(2.6), rel=1e-9)
    assert nmos.sigma_mobility == pytest.approx(0.005 / math.sqrt(2.6), rel=1e-9)
    assert pmos.sigma_threshold == pytest.approx(2.2e-3 / math.sqrt(2.5), rel=1e-9)
    assert pmos.sigma_mobility == pytest.approx(0.0033 / math.sqrt(2.5), rel=1e-9)


# variants
@pytest.mark.parametrize("term, key, expected", [
    ("length", "l", 0.13e-6 + 2e-9),
    ("width", "w", 5e-6 + 4e-9),
    ("mobility", "w", 5e-6 * (1 + 0.005 / math.sqrt(2.6))),
])
def test_size_variant_changes_one_word(term, key, expected):
    device = devices()["X0"]
    ((old, new),) = changed_lines(cells(), mismatch_terms.variant(cells(), device, term))
    assert old == cells()[device.index]
    assert value(new.split(), key) == pytest.approx(expected, rel=1e-11)
    assert [word for word in new.split() if not word.startswith(key + "=")] == \
        [word for word in old.split() if not word.startswith(key + "=")]


def test_threshold_variant_inserts_a_source_above_the_gate():
    device = devices()["X1"]
    changed = mismatch_terms.variant(cells(), device, "threshold")
    inserted = changed.pop(device.index + 1)
    ((old, new),) = changed_lines(cells(), changed)
    assert new.split() == ["X1", "vss", "g_X1_vt", "a", "vss"] + old.split()[5:]
    name, plus, minus, kind, volts = inserted.split()
    assert (name, plus, minus, kind) == ("vX1_vt", "g_X1_vt", "g", "dc")
    assert float(volts) == pytest.approx(3.9e-3 / math.sqrt(1.3), rel=1e-9)


def test_every_run_is_written():
    runs = mismatch_terms.runs_of(cells(), list(devices().values()))
    assert [tag for tag, _ in runs][:5] == ["nominal", "X0_length", "X0_width", "X0_threshold", "X0_mobility"]
    assert len(runs) == 1 + 3 * 4
    assert runs[0][1] == cells()


# terms, groups and totals
def test_terms_are_variant_minus_nominal():
    powers = {"nominal": 15e-3} | {f"X2_{term}": 15e-3 for term in mismatch_terms.TERMS}
    powers |= {f"{name}_{term}": 15e-3 for name in ("X0", "X1") for term in mismatch_terms.TERMS}
    powers["X0_threshold"] = 15.2e-3
    powers["X1_length"] = 14.9e-3
    rows = {row.name: row for row in mismatch_terms.instance_rows(list(devices().values()), powers)}
    assert rows["X0"].terms["threshold"] == pytest.approx(0.2e-3)
    assert rows["X1"].terms["length"] == pytest.approx(-0.1e-3)
    assert rows["X2"].variance == 0.0


def test_totals_on_known_terms():
    rows = [row("X0", 4, length=3.0, threshold=4.0), row("X1", 1, length=-4.0, mobility=-2.0)]
    sums = mismatch_terms.totals(rows)
    instance, finger = sums["one draw an instance"], sums["one draw a finger"]
    assert instance["length"] == pytest.approx(5.0)
    assert instance["total"] == pytest.approx(math.sqrt(9 + 16 + 16 + 4))
    assert finger["length"] == pytest.approx(math.sqrt(1.5 ** 2 + 16))
    assert finger["threshold"] == pytest.approx(4.0)
    assert finger["mobility"] == pytest.approx(2.0)
    assert finger["total"] == pytest.approx(math.sqrt(1.5 ** 2 + 16 + 16 + 4))


def test_width_is_drawn_a_finger_too():
    sums = mismatch_terms.totals([row("X0", 9, width=3.0)])
    assert sums["one draw a finger"]["width"] == pytest.approx(1.0)


def test_split_device_groups_either_way_round():
    rows = [row("X0", 4, ("a", "g", "vss", "vss"), length=3.0),
            row("X1", 2, ("vss", "g", "a", "vss"), length=-4.0),
            row("X2", 1, ("a", "h", "vss", "vss"), length=1.0)]
    groups = {group.name: group for group in mismatch_terms.group_rows(rows)}
    assert set(groups) == {"X0 X1", "X2"}
    assert groups["X0 X1"].terms["length"] == pytest.approx(5.0)
    assert groups["X0 X1"].m == 6


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_variance_first(reverse):
    rows = [row("small", 1, length=1.0), row("large", 1, threshold=-3.0), row("middle", 1, mobility=2.0)]
    ordered = mismatch_terms.by_variance(rows[::-1] if reverse else rows)
    assert [item.name for item in ordered] == ["large", "middle", "small"]


# reading the run
def test_power_over_the_settled_window():
    assert mismatch_terms.power(CASES / "power.dat", 1.2) == pytest.approx(1.2 * 12.5e-3, rel=1e-6)


@pytest.mark.parametrize("name", ["power_garbled.dat", "missing.dat"])
def test_unreadable_power_fails(name):
    with pytest.raises(InputError):
        mismatch_terms.power(CASES / name, 1.2)


def test_vdd_read_once():
    deck = (CASES / "run.sp").read_text().splitlines()
    assert mismatch_terms.read_vdd(deck) == 1.2
    with pytest.raises(InputError):
        mismatch_terms.read_vdd(deck + [".param vdd=1.08"])
    with pytest.raises(InputError):
        mismatch_terms.read_vdd([line for line in deck if "vdd=" not in line])


@pytest.mark.parametrize("line", [
    "X0 a g vss sg13_lv_nmos w=5u l=0.13u",
    "X0 a g vss vss sg13_lv_nmos w=5u",
    "X0 a g vss vss sg13_lv_nmos w=5u l=",
    "X0 a g vss vss sg13_lv_nmos w=5u l=0.13u stray",
    "X0 a g vss vss sg13_lv_nmos w=5u l=0.13u l=0.18u",
    "X0 a g vss vss sg13_lv_nmos w=5u l=0.13x",
    "X0 a g vss vss sg13_lv_nmos w=5u l=0.13u m=0",
    "X0 a g vss vss sg13_hv_nmos w=5u l=0.45u",
])
def test_garbled_device_line_fails(line):
    lines = cells()
    lines[devices()["X0"].index] = line
    with pytest.raises(InputError):
        mismatch_terms.read_devices(lines, "lna_core")


def test_missing_cell_fails():
    with pytest.raises(InputError):
        mismatch_terms.read_devices(cells(), "lna_open")


# the command, on a stand-in for ngspice
def command(tmp_path, mode):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    spice_init = tmp_path / "spice"
    spice_init.mkdir(exist_ok=True)
    (spice_init / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, FAKE_NGSPICE=mode, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, "tools/mismatch_terms.py", str(CASES), "--spice-init", str(spice_init),
                           "--out", str(tmp_path / "out"), "--jobs", "2"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_prints_and_writes(tmp_path):
    done = command(tmp_path, "good")
    assert done.returncode == 0, done.stderr
    assert "nominal power 15.0000 mW at vdd 1.2 V" in done.stdout
    table = (tmp_path / "out" / "terms.csv").read_text().splitlines()
    assert len(table) == 1 + 3 + 2 + 2
    assert (tmp_path / "out" / "X1_threshold" / "cells.spice").read_text().count("vX1_vt") == 1


@pytest.mark.parametrize("mode, message", [
    ("missing", "no such file"),
    ("garbled", "non-numeric"),
    ("exit", "exited with 1"),
])
def test_failed_run_stops_the_command(tmp_path, mode, message):
    done = command(tmp_path, mode)
    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "out" / "terms.csv").exists()
