import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import layout_rules  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "layout_rules.py"
LAYER = layout_rules.LAYERS


def box(cell, name, x0, y0, x1, y1):
    layer, datatype = LAYER[name]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def tie(cell, x0, y0, x1, y1):
    box(cell, "activ", x0, y0, x1, y1)
    box(cell, "psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)


def write(tmp_path, draw, name="case"):
    """A cell with a tie and a small nmos active far from all else, plus what draw adds."""
    cell = gdstk.Cell(name)
    tie(cell, -40.0, -40.0, -39.0, -39.0)
    box(cell, "activ", -40.0, -38.0, -39.0, -37.0)
    box(cell, "m1", -40.0, -36.0, -39.0, -35.0)
    draw(cell)
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def found(tmp_path, draw):
    return layout_rules.check(write(tmp_path, draw), "case")


# Mx.e
def pad_beside_plate(space, metal="m5"):
    """A 1.44 um pad over the upper edge of a 10 um plate, as a cap's top plate stack."""
    def draw(cell):
        box(cell, metal, 0.0, 0.0, 10.0, 10.0)
        box(cell, metal, 2.0, 10.0 + space, 3.44, 11.44 + space)
    return draw


def only(places):
    assert len(places) == 1
    return places[0]


def test_pad_closer_than_the_wide_space_is_found_where_it_is(tmp_path):
    x, y = only(found(tmp_path, pad_beside_plate(0.23))["M5.e"])
    assert x == pytest.approx(2.72, abs=0.01)
    assert y == pytest.approx(10.115, abs=0.01)


def test_pad_at_the_wide_space_passes(tmp_path):
    assert found(tmp_path, pad_beside_plate(0.24))["M5.e"] == []


def test_each_metal_is_checked_on_its_own_layer(tmp_path):
    result = found(tmp_path, pad_beside_plate(0.23, "m3"))
    assert len(result["M3.e"]) == 1
    assert result["M5.e"] == [] and result["M4.e"] == []


def lines_on(metal, width_a, width_b, space, run):
    """Two parallel lines of the given widths, space apart over the run."""
    def draw(cell):
        box(cell, metal, 0.0, 0.0, run, width_a)
        box(cell, metal, 0.0, width_a + space, run, width_a + space + width_b)
    return draw


def lines(width_a, width_b, space, run):
    return lines_on("m2", width_a, width_b, space, run)


def test_two_narrow_lines_need_only_the_plain_space(tmp_path):
    assert found(tmp_path, lines(0.2, 0.2, 0.22, 5.0))["M2.e"] == []


@pytest.mark.parametrize("widths", [(0.4, 0.2), (0.2, 0.4)])
def test_a_wide_line_on_either_side_needs_the_wide_space(tmp_path, widths):
    assert len(found(tmp_path, lines(*widths, 0.22, 5.0))["M2.e"]) == 1


def test_a_line_of_exactly_the_wide_width_is_not_wide(tmp_path):
    assert found(tmp_path, lines(0.39, 0.2, 0.22, 5.0))["M2.e"] == []


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.0, 0), (1.1, 1), (2.0, 1)])
def test_only_a_run_of_more_than_one_micron_counts(tmp_path, run, count):
    assert len(found(tmp_path, lines(0.5, 0.5, 0.23, run))["M2.e"]) == count


@pytest.mark.parametrize("space, count", [(0.21, 1), (0.22, 0)])
def test_metal1_has_its_own_width_and_space(tmp_path, space, count):
    assert len(found(tmp_path, lines_on("m1", 0.31, 0.16, space, 3.0))["M1.e"]) == count


# LU.b
def finger(top, x=0.0, nwell=False, p_type=False):
    """A 0.8 um wide active from y = 1 to top, above a tie along y = -1 to 0."""
    def draw(cell):
        tie(cell, -2.0, -1.0, 3.0, 0.0)
        box(cell, "activ", x, 1.0, x + 0.8, top)
        if nwell:
            box(cell, "nwell", x - 0.5, 0.5, x + 1.3, top + 0.5)
        if p_type:
            box(cell, "psd", x - 0.03, 0.97, x + 0.83, top + 0.03)
    return draw


def test_a_finger_within_reach_passes(tmp_path):
    assert found(tmp_path, finger(19.9))["LU.b"] == []


def test_only_the_far_end_of_a_long_finger_is_found(tmp_path):
    x, y = only(found(tmp_path, finger(25.0))["LU.b"])
    assert x == pytest.approx(0.4, abs=0.01)
    assert y == pytest.approx(22.5, abs=0.05)


def test_reach_is_a_distance_not_a_box(tmp_path):
    # 15 um right of and 15 um over the tie's corner: 21.2 um away, inside a 20 um square
    assert len(found(tmp_path, finger(16.0, x=18.0))["LU.b"]) == 1


def test_active_in_an_nwell_or_p_type_is_not_checked(tmp_path):
    assert found(tmp_path, finger(40.0, nwell=True))["LU.b"] == []
    assert found(tmp_path, finger(40.0, p_type=True))["LU.b"] == []


def test_no_tie_leaves_every_n_active_far(tmp_path):
    def draw(cell):
        box(cell, "activ", 100.0, 100.0, 101.0, 101.0)
    assert len(found(tmp_path, draw)["LU.b"]) == 1


# inputs that must fail
def test_missing_layout_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(tmp_path / "none.gds", "case")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(path, "case")


def test_wrong_top_cell_fails(tmp_path):
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(write(tmp_path, lambda cell: None), "nokit_core")


def test_a_cell_with_no_active_fails(tmp_path):
    cell = gdstk.Cell("case")
    box(cell, "m1", 0.0, 0.0, 1.0, 1.0)
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / "bare.gds"
    library.write_gds(str(path))
    with pytest.raises(layout_rules.LayoutError):
        layout_rules.check(path, "case")


# the command
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_command_exits_1_on_a_violation_and_names_it(tmp_path):
    result = run(write(tmp_path, pad_beside_plate(0.23)), "case")
    assert result.returncode == 1
    assert "M5.e   1 violation(s) at (2.720, 10.115)" in result.stdout


def test_command_exits_0_on_a_clean_cell(tmp_path):
    result = run(write(tmp_path, pad_beside_plate(0.24)), "case")
    assert result.returncode == 0
    assert "LU.b   0 violation(s)" in result.stdout


def test_command_exits_2_on_a_missing_layout(tmp_path):
    result = run(tmp_path / "none.gds", "case")
    assert result.returncode == 2
    assert "no layout" in result.stderr
